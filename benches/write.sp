KOMPA-MATCH write bench (design review D3): all zeros, all ones and alternating words written over each other
* in rows 0 and 9, the last one empty (VALID=0); benches/post.py reads every stored node of the written row
* 18 ns after each write's edge and prints the wrong bits as errors.
.include kompa_dut.sp
.include ../tests/cases/write_stim.sp
.control
set num_threads=1
save v(CLK) v(XDUT.XCORE.XR0B0.Q) v(XDUT.XCORE.XR0B1.Q) v(XDUT.XCORE.XR0B2.Q) v(XDUT.XCORE.XR0B3.Q) v(XDUT.XCORE.XR0B4.Q) v(XDUT.XCORE.XR0B5.Q) v(XDUT.XCORE.XR0B6.Q) v(XDUT.XCORE.XR0B7.Q) v(XDUT.XCORE.XR0B8.Q) v(XDUT.XCORE.XR0B9.Q) v(XDUT.XCORE.XR0B10.Q) v(XDUT.XCORE.XR0B11.Q) v(XDUT.XCORE.XR9B0.Q) v(XDUT.XCORE.XR9B1.Q) v(XDUT.XCORE.XR9B2.Q) v(XDUT.XCORE.XR9B3.Q) v(XDUT.XCORE.XR9B4.Q) v(XDUT.XCORE.XR9B5.Q) v(XDUT.XCORE.XR9B6.Q) v(XDUT.XCORE.XR9B7.Q) v(XDUT.XCORE.XR9B8.Q) v(XDUT.XCORE.XR9B9.Q) v(XDUT.XCORE.XR9B10.Q) v(XDUT.XCORE.XR9B11.Q) v(XDUT.XCORE.XR0P0.Q) v(XDUT.XCORE.XR0P1.Q) v(XDUT.XCORE.XR0P2.Q) v(XDUT.XCORE.XR0P3.Q) v(XDUT.XCORE.XR9P0.Q) v(XDUT.XCORE.XR9P1.Q) v(XDUT.XCORE.XR9P2.Q) v(XDUT.XCORE.XR9P3.Q)
* trtol 20 and steps of at most 100 ps (the tran line's last value): the reasons are in kompa_dut.sp
option trtol=20
tran 0.1n 210n 0 0.1n uic
set wr_singlescale
set wr_vecnames
wrdata out.txt v(CLK) v(XDUT.XCORE.XR0B0.Q) v(XDUT.XCORE.XR0B1.Q) v(XDUT.XCORE.XR0B2.Q) v(XDUT.XCORE.XR0B3.Q) v(XDUT.XCORE.XR0B4.Q) v(XDUT.XCORE.XR0B5.Q) v(XDUT.XCORE.XR0B6.Q) v(XDUT.XCORE.XR0B7.Q) v(XDUT.XCORE.XR0B8.Q) v(XDUT.XCORE.XR0B9.Q) v(XDUT.XCORE.XR0B10.Q) v(XDUT.XCORE.XR0B11.Q) v(XDUT.XCORE.XR9B0.Q) v(XDUT.XCORE.XR9B1.Q) v(XDUT.XCORE.XR9B2.Q) v(XDUT.XCORE.XR9B3.Q) v(XDUT.XCORE.XR9B4.Q) v(XDUT.XCORE.XR9B5.Q) v(XDUT.XCORE.XR9B6.Q) v(XDUT.XCORE.XR9B7.Q) v(XDUT.XCORE.XR9B8.Q) v(XDUT.XCORE.XR9B9.Q) v(XDUT.XCORE.XR9B10.Q) v(XDUT.XCORE.XR9B11.Q) v(XDUT.XCORE.XR0P0.Q) v(XDUT.XCORE.XR0P1.Q) v(XDUT.XCORE.XR0P2.Q) v(XDUT.XCORE.XR0P3.Q) v(XDUT.XCORE.XR9P0.Q) v(XDUT.XCORE.XR9P1.Q) v(XDUT.XCORE.XR9P2.Q) v(XDUT.XCORE.XR9P3.Q)
.endc
.end
