* kompa_wsel_tb write select across high-address changes
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../../spice/kompa_cell7.sp
.include ../../spice/kompa_decoder.sp
.include ../../spice/kompa_timing.sp
.include ../../spice/kompa_header.sp
.param vdd=1.2
.temp 27
.options method=gear reltol=1e-3 abstol=1e-10 klu

* one row's write lines
* Eleven cells hold 1, so WS and WG carry little more than wire and junctions and swing furthest. The
* twelfth holds 0: its QB pull-up sits on WS and its Q pull-down on WG, where a pulse sets it to 1.
.subckt row_load WL WS WG HOLD VDDA VSS
CWL WL VSS 40f                                                      $ 16 access gates and wire
CWS WS VSS 13f
CWG WG VSS 13f
XPS VSS VDDA WS VDDA sg13_lv_pmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u m=11
XNG VDDA VSS WG VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u m=11
XCELL VSS WL WS WG VSS VSS VSS VDDA VSS kompa_cell7
SQ xcell.q VSS HOLD VSS preset
.ends row_load
.model preset sw vt=0.6 vh=0.1 ron=100 roff=1e12

* supplies
* Ramp VDD from 0 V, because the operating point at full supply did not converge.
VVDD VDDA 0 pwl(0 0 0.5n {vdd})
VBUF VBUF 0 {vdd}

* hold each row's zero cell at 0 through the supply ramp, which otherwise leaves it at 1
VHOLD hold 0 pwl(0 1.2 10n 1.2 10.1n 0)

* inputs through kit buffers, their waveforms written in .control
VCLK clk 0 pulse(0 {vdd} 20n 50p 50p 9.95n 20n)
VWE we 0 pwl(0 0 1n 0)
VSE se 0 pwl(0 0 1n 0)
VA0 addr0 0 pwl(0 0 1n 0)
VA1 addr1 0 pwl(0 0 1n 0)
VA2 addr2 0 pwl(0 0 1n 0)
VA3 addr3 0 pwl(0 0 1n 0)
XBCLK CLK_PIN clk VBUF 0 sg13g2_buf_2
XBWE WE_PIN we VBUF 0 sg13g2_buf_1
XBSE SE_PIN se VBUF 0 sg13g2_buf_1
XBSL SLEEP_PIN 0 VBUF 0 sg13g2_buf_1
XBA0 ADDR0_PIN addr0 VBUF 0 sg13g2_buf_1
XBA1 ADDR1_PIN addr1 VBUF 0 sg13g2_buf_1
XBA2 ADDR2_PIN addr2 VBUF 0 sg13g2_buf_1
XBA3 ADDR3_PIN addr3 VBUF 0 sg13g2_buf_1

* clock buffer, command gating and registers, as in the macro
XCKB CLKB CLK_PIN VDDP 0 sg13g2_buf_4
XOK CMDOK READY SLEEPB VDDP 0 sg13g2_and2_1
XWEG WEG WE_PIN CMDOK VDDP 0 sg13g2_and2_1
XSEG SEG SE_PIN CMDOK VDDP 0 sg13g2_and2_1
XSRD SRCHD WE_PIN SEG VDDP 0 sg13g2_nor2b_1
XFS SRCH CLKB SRCHD RSTB VDDP 0 sg13g2_dfrbpq_1
XFW WRT CLKB WEG RSTB VDDP 0 sg13g2_dfrbpq_1
XFA0 A0 CLKB ADDR0_PIN RSTB VDDP 0 sg13g2_dfrbpq_1
XFA1 A1 CLKB ADDR1_PIN RSTB VDDP 0 sg13g2_dfrbpq_1
XFA2 A2 CLKB ADDR2_PIN RSTB VDDP 0 sg13g2_dfrbpq_1
XFA3 A3 CLKB ADDR3_PIN RSTB VDDP 0 sg13g2_dfrbpq_1

* clock inputs of the 16 key and count registers
XCKN ckn CLKB 0 0 sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u m=16
XCKP ckn CLKB VDDP VDDP sg13_lv_pmos w=1.12u l=0.13u ad=0.3808p as=0.3808p pd=2.92u ps=2.92u m=16
XCPN ckp ckn 0 0 sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u m=16
XCPP ckp ckn VDDP VDDP sg13_lv_pmos w=1.12u l=0.13u ad=0.3808p as=0.3808p pd=2.92u ps=2.92u m=16
CCKN ckn 0 16f
CCKP ckp 0 32f

* timing, decoder and header
XTIM CLKB SRCH WRT RSTB RPML RDML PREB KEN PSEN FEN SAE WLEN WSEN BLEN BLDEN REF BUSY READY VDDP 0 kompa_timing
XDEC A0 A1 A2 A3 WLEN WSEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WSD0 WSD1 WSD2 WSD3 WSD4 WSD5 WSD6 WSD7 WSD8 WSD9 WSD10 WSD11 WSD12 WSD13 WSD14 WSD15 VDDP 0 kompa_decoder
XHDR SLEEP_PIN BUSY VDDP SLP RSTB SLEEPB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ WSD0 WSD1 WSD2 WSD3 WSD4 WSD5 WSD6 WSD7 WSD8 WSD9 WSD10 WSD11 WSD12 WSD13 WSD14 WSD15
+ WS0 WS1 WS2 WS3 WS4 WS5 WS6 WS7 WS8 WS9 WS10 WS11 WS12 WS13 WS14 WS15
+ WG0 WG1 WG2 WG3 WG4 WG5 WG6 WG7 WG8 WG9 WG10 WG11 WG12 WG13 WG14 WG15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ hit hit hit hit hit hit hit hit hit hit hit hit hit hit hit hit hit hit hit hit hit VDDA 0 kompa_header
CHIT hit 0 210f

* stand-in replica lines, clamped in reset, and the REF load, as in the timing bench
XPP RPML PREB VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u
XNP RPML PSEN 0 0 sg13_lv_nmos w=0.3u l=0.5u
XCP RPML SLP 0 0 sg13_lv_nmos w=0.3u l=0.13u
CP RPML 0 30f
XPD RDML PREB VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u
XND RDML FEN 0 0 sg13_lv_nmos w=0.3u l=2u
XCD RDML SLP 0 0 sg13_lv_nmos w=0.3u l=0.13u
CD RDML 0 30f
CREF REF 0 45f

* 16 rows
XR0 WL0 WS0 WG0 hold VDDA 0 row_load
XR1 WL1 WS1 WG1 hold VDDA 0 row_load
XR2 WL2 WS2 WG2 hold VDDA 0 row_load
XR3 WL3 WS3 WG3 hold VDDA 0 row_load
XR4 WL4 WS4 WG4 hold VDDA 0 row_load
XR5 WL5 WS5 WG5 hold VDDA 0 row_load
XR6 WL6 WS6 WG6 hold VDDA 0 row_load
XR7 WL7 WS7 WG7 hold VDDA 0 row_load
XR8 WL8 WS8 WG8 hold VDDA 0 row_load
XR9 WL9 WS9 WG9 hold VDDA 0 row_load
XR10 WL10 WS10 WG10 hold VDDA 0 row_load
XR11 WL11 WS11 WG11 hold VDDA 0 row_load
XR12 WL12 WS12 WG12 hold VDDA 0 row_load
XR13 WL13 WS13 WG13 hold VDDA 0 row_load
XR14 WL14 WS14 WG14 hold VDDA 0 row_load
XR15 WL15 WS15 WG15 hold VDDA 0 row_load

.control
set num_threads=1
let vs = @vbuf[dc]
echo vdd = $&vs

* command (1 write, 0 search) and address at each edge, the first edge at 20 ns and one every 20 ns
* Writes after writes with A1:A0 = 01 step A3:A2 through all twelve changes, then the same twelve changes
* from a search to a write with A1:A0 = 10, then changes of every address bit at once.
compose cmd values 1 1 1 1 1 1 1 1 1 1 1 1 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 1 1 1
compose addr values 1 13 1 5 9 13 5 1 9 5 13 9 1 2 14 14 2 2 6 6 10 10 14 14 6 6 2 2 10 10 6 6 14 14 10 10 2 0 12 1 14 1
let cycles = length(cmd)
let t_end = 20n * cycles + 20n

* write the inputs' waveforms, each changing 5 ns before its edge
let p_we = vector(4 * cycles + 2) * 0
let p_se = p_we
let p_a0 = p_we
let p_a1 = p_we
let p_a2 = p_we
let p_a3 = p_we
let k = 0
while k < cycles
  let i = 4 * k + 2
  let t = 15n + 20n * k
  let a = addr[k]
  let bit_we = cmd[k]
  let bit_se = 1 - cmd[k]
  let bit_a0 = a % 2
  let bit_a1 = floor(a / 2) % 2
  let bit_a2 = floor(a / 4) % 2
  let bit_a3 = floor(a / 8) % 2
  foreach s we se a0 a1 a2 a3
    let p_{$s}[i] = t
    let p_{$s}[i + 1] = p_{$s}[i - 1]
    let p_{$s}[i + 2] = t + 50p
    let p_{$s}[i + 3] = bit_{$s} * vs
  end
  let k = k + 1
end
alter @vwe[pwl] = p_we
alter @vse[pwl] = p_se
alter @va0[pwl] = p_a0
alter @va1[pwl] = p_a1
alter @va2[pwl] = p_a2
alter @va3[pwl] = p_a3

save xdec.phb0 xdec.phb1 xdec.phb2 xdec.phb3 xdec.plsb0 xdec.plsb1 xdec.plsb2 xdec.plsb3
+ WS0 WS1 WS2 WS3 WS4 WS5 WS6 WS7 WS8 WS9 WS10 WS11 WS12 WS13 WS14 WS15
+ WG0 WG1 WG2 WG3 WG4 WG5 WG6 WG7 WG8 WG9 WG10 WG11 WG12 WG13 WG14 WG15
+ xr0.xcell.q xr1.xcell.q xr2.xcell.q xr3.xcell.q xr4.xcell.q xr5.xcell.q xr6.xcell.q xr7.xcell.q
+ xr8.xcell.q xr9.xcell.q xr10.xcell.q xr11.xcell.q xr12.xcell.q xr13.xcell.q xr14.xcell.q xr15.xcell.q
echo running $&cycles cycles to $&t_end s
tran 20p $&t_end 0 100p

let half = vs / 2
let failed = 0
let missed = 0
let ws_dip = 0
let ws_dip_row = -1
let ws_dip_cycle = -1
let wg_rise = 0
let wg_rise_row = -1
let wg_rise_cycle = -1
let lead_write = 1
let lead_search = 1
let lead_cycle = -1

* check every zero cell before the first edge
let cells_set = 0
let w = 0
while w < 16
  let q_start = -1e9
  set row = "$&w"
  meas tran q_start find v(xr{$row}.xcell.q) at=15n
  if (q_start = -1e9) | (q_start > 0.1 * vs)
    let failed = failed + 1
    echo cell not preset: row $&w
  end
  let w = w + 1
end

* read every row over each whole cycle, from one input change to the next
let k = 0
let prev = 0
while k < cycles
  let t0 = 20n + 20n * k
  let t_from = t0 - 5n
  let t_to = t0 + 15n
  let target = addr[k]
  let w = 0
  while w < 16
    let ws_min = -1e9
    let wg_max = -1e9
    meas tran ws_min min v(WS$&w) from=$&t_from to=$&t_to
    meas tran wg_max max v(WG$&w) from=$&t_from to=$&t_to
    if (ws_min = -1e9) | (wg_max = -1e9)
      let failed = failed + 1
    end
    if cmd[k] & (w = target)
      if (ws_min > 0.1 * vs) | (wg_max < 0.9 * vs)
        let missed = missed + 1
        echo missed write: cycle $&k row $&w WS low $&ws_min WG high $&wg_max
      end
    else
      let q_max = -1e9
      set row = "$&w"
      meas tran q_max max v(xr{$row}.xcell.q) from=$&t_from to=$&t_to
      if q_max = -1e9
        let failed = failed + 1
      end
      if q_max > half
        let cells_set = cells_set + 1
        echo cell set: cycle $&k row $&w
      end
      if vs - ws_min > ws_dip
        let ws_dip = vs - ws_min
        let ws_dip_row = w
        let ws_dip_cycle = k
      end
      if wg_max > wg_rise
        let wg_rise = wg_max
        let wg_rise_row = w
        let wg_rise_cycle = k
      end
    end
    let w = w + 1
  end

  * old high predecode up before the new low one falls
  let old_high = floor(prev / 4)
  let new_low = target % 4
  if cmd[k] & (old_high ne floor(target / 4))
    let t_phb = -1
    let t_plsb = -1
    meas tran t_phb when v(xdec.phb$&old_high)=$&half rise=1 td=$&t0
    meas tran t_plsb when v(xdec.plsb$&new_low)=$&half fall=1 td=$&t0
    if (t_phb < t0) | (t_plsb < t0)
      let failed = failed + 1
    else
      let lead = t_plsb - t_phb
      if cmd[k - 1] & (lead < lead_write)
        let lead_write = lead
      end
      if (1 - cmd[k - 1]) & (lead < lead_search)
        let lead_search = lead
      end
      if (lead <= lead_write) & (lead <= lead_search)
        let lead_cycle = k
      end
    end
  end
  let prev = target
  let k = k + 1
end

let ws_dip_mv = ws_dip * 1000
let wg_rise_mv = wg_rise * 1000
let ws_dip_pct = ws_dip / vs * 100
let wg_rise_pct = wg_rise / vs * 100
let lead_write_ps = lead_write * 1e12
let lead_search_ps = lead_search * 1e12
echo wsel.ws_dip_mv = $&ws_dip_mv
echo wsel.ws_dip_pct = $&ws_dip_pct
echo wsel.ws_dip_row = $&ws_dip_row
echo wsel.ws_dip_cycle = $&ws_dip_cycle
echo wsel.wg_rise_mv = $&wg_rise_mv
echo wsel.wg_rise_pct = $&wg_rise_pct
echo wsel.wg_rise_row = $&wg_rise_row
echo wsel.wg_rise_cycle = $&wg_rise_cycle
echo wsel.predecode_lead_after_write_ps = $&lead_write_ps
echo wsel.predecode_lead_after_search_ps = $&lead_search_ps
echo wsel.predecode_lead_cycle = $&lead_cycle
echo wsel.writes_missed = $&missed
echo wsel.cells_set = $&cells_set
echo wsel.measures_failed = $&failed
if (failed = 0) & (missed = 0) & (cells_set = 0) & (ws_dip < 0.1 * vs) & (wg_rise < 0.1 * vs)
  echo BLOCK PASS
else
  echo BLOCK FAIL
end
.endc
.end
