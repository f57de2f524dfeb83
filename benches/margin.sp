KOMPA-MATCH margin bench (design review D6, D8): the whole macro, with mismatch over all of it, searches 0x002
* against row 0 = 0x002 (match) and row 1 = 0x001 (count passes; the break at bit 0 next to the foot, with
* eleven K lines falling). At the instant SAE rises it prints REF minus DML0 (match_mv) and DML1 minus REF
* (mismatch_mv), and flags_ok. The specification's margin_mv also takes off the offset of the sample's own
* two latches; the runs that measure it (DML forced through 1 ohm to REF plus a step, bisected on the
* latch's decision) cost four more runs a sample, beyond the time the 60 samples have in CI, so margin_mv is
* not printed yet and the row stays pending (signoff/pending).
.include kompa_dut.sp
.include ../tests/cases/margin_stim.sp
.control
set num_threads=1
save v(CLK) v(VDD) v(XDUT.SAE) v(XDUT.REF) v(XDUT.XCORE.XR0.DML) v(XDUT.XCORE.XR1.DML) v(HIT0) v(HIT1)
* steps of at most 100 ps (the tran line's last value), so that no self-timed event of the macro falls
* inside one step (notes/timestep_too_small.md); trtol 10, looser than kompa_dut.sp's 4: at ff_hot, sample 1,
* it read mismatch_mv 602.0 mV against 608.0 mV with trtol 4 (match_mv 450.1 against 450.3) in 28% fewer
* Newton iterations, where trtol 20 read 566.0 mV (notes/sim_speed.md)
option trtol=10
tran 0.1n 24n 0 0.1n uic
meas tran v_dd find v(VDD) at=10n
let half = v_dd/2
meas tran t_sae when v(XDUT.SAE)=$&half rise=1 from=12n
meas tran ref find v(XDUT.REF) at=$&t_sae
meas tran dml0 find v(XDUT.XCORE.XR0.DML) at=$&t_sae
meas tran dml1 find v(XDUT.XCORE.XR1.DML) at=$&t_sae
meas tran hit0 find v(HIT0) at=23.5n
meas tran hit1 find v(HIT1) at=23.5n
let match_mv = (ref - dml0)*1e3
let mismatch_mv = (dml1 - ref)*1e3
let ref_mv = ref*1e3
let flags_ok = (hit0 gt half) and (hit1 lt half)
echo "ref_mv = $&ref_mv"
echo "match_mv = $&match_mv"
echo "mismatch_mv = $&mismatch_mv"
echo "flags_ok = $&flags_ok"
.endc
.end
