KOMPA-MATCH write bench (design review D3): all zeros, all ones and alternating words written over each other
* in rows 0 and 9, the last one empty (VALID=0); benches/post.py reads every stored node of the written row
* 18 ns after each write's edge and prints the wrong bits as errors.
.include kompa_dut.sp
.include ../tests/cases/write_stim.sp
.control
set num_threads=1
save v(CLK) v(XDUT.XCORE.XR0.XB0.Q) v(XDUT.XCORE.XR0.XB1.Q) v(XDUT.XCORE.XR0.XB2.Q) v(XDUT.XCORE.XR0.XB3.Q) v(XDUT.XCORE.XR0.XB4.Q) v(XDUT.XCORE.XR0.XB5.Q) v(XDUT.XCORE.XR0.XB6.Q) v(XDUT.XCORE.XR0.XB7.Q) v(XDUT.XCORE.XR0.XB8.Q) v(XDUT.XCORE.XR0.XB9.Q) v(XDUT.XCORE.XR0.XB10.Q) v(XDUT.XCORE.XR0.XB11.Q) v(XDUT.XCORE.XR9.XB0.Q) v(XDUT.XCORE.XR9.XB1.Q) v(XDUT.XCORE.XR9.XB2.Q) v(XDUT.XCORE.XR9.XB3.Q) v(XDUT.XCORE.XR9.XB4.Q) v(XDUT.XCORE.XR9.XB5.Q) v(XDUT.XCORE.XR9.XB6.Q) v(XDUT.XCORE.XR9.XB7.Q) v(XDUT.XCORE.XR9.XB8.Q) v(XDUT.XCORE.XR9.XB9.Q) v(XDUT.XCORE.XR9.XB10.Q) v(XDUT.XCORE.XR9.XB11.Q) v(XDUT.XCORE.XR0.XP0.Q) v(XDUT.XCORE.XR0.XP1.Q) v(XDUT.XCORE.XR0.XP2.Q) v(XDUT.XCORE.XR0.XP3.Q) v(XDUT.XCORE.XR9.XP0.Q) v(XDUT.XCORE.XR9.XP1.Q) v(XDUT.XCORE.XR9.XP2.Q) v(XDUT.XCORE.XR9.XP3.Q)
* trtol 20 and steps of at most 100 ps (the tran line's last value): the reasons are in kompa_dut.sp
option trtol=20
tran 0.1n 210n 0 0.1n uic
set wr_singlescale
set wr_vecnames
wrdata out.txt v(CLK) v(XDUT.XCORE.XR0.XB0.Q) v(XDUT.XCORE.XR0.XB1.Q) v(XDUT.XCORE.XR0.XB2.Q) v(XDUT.XCORE.XR0.XB3.Q) v(XDUT.XCORE.XR0.XB4.Q) v(XDUT.XCORE.XR0.XB5.Q) v(XDUT.XCORE.XR0.XB6.Q) v(XDUT.XCORE.XR0.XB7.Q) v(XDUT.XCORE.XR0.XB8.Q) v(XDUT.XCORE.XR0.XB9.Q) v(XDUT.XCORE.XR0.XB10.Q) v(XDUT.XCORE.XR0.XB11.Q) v(XDUT.XCORE.XR9.XB0.Q) v(XDUT.XCORE.XR9.XB1.Q) v(XDUT.XCORE.XR9.XB2.Q) v(XDUT.XCORE.XR9.XB3.Q) v(XDUT.XCORE.XR9.XB4.Q) v(XDUT.XCORE.XR9.XB5.Q) v(XDUT.XCORE.XR9.XB6.Q) v(XDUT.XCORE.XR9.XB7.Q) v(XDUT.XCORE.XR9.XB8.Q) v(XDUT.XCORE.XR9.XB9.Q) v(XDUT.XCORE.XR9.XB10.Q) v(XDUT.XCORE.XR9.XB11.Q) v(XDUT.XCORE.XR0.XP0.Q) v(XDUT.XCORE.XR0.XP1.Q) v(XDUT.XCORE.XR0.XP2.Q) v(XDUT.XCORE.XR0.XP3.Q) v(XDUT.XCORE.XR9.XP0.Q) v(XDUT.XCORE.XR9.XP1.Q) v(XDUT.XCORE.XR9.XP2.Q) v(XDUT.XCORE.XR9.XP3.Q)
.endc
.end
