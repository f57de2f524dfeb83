* wake: SLEEP falls at 4 ns with VDDP and the periphery at 0 V; searches from 24 ns: written by scripts/gen_cases.py (generated; do not edit, run make cases)
VCLK CLK 0 pulse(0 {vdd} 23.950n 0.1n 0.1n 9.9n 20n)
VWE WE 0 pwl(0.0000n 0)
VSE SE 0 pwl(0.0000n 0 20.8000n 0 20.9000n {vdd})
VVALID VALID 0 pwl(0.0000n 0 20.8000n 0 20.9000n {vdd})
VADDR0 ADDR0 0 pwl(0.0000n 0)
VADDR1 ADDR1 0 pwl(0.0000n 0)
VADDR2 ADDR2 0 pwl(0.0000n 0)
VADDR3 ADDR3 0 pwl(0.0000n 0)
VD0 D0 0 pwl(0.0000n 0 20.8000n 0 20.9000n {vdd})
VD1 D1 0 pwl(0.0000n 0 40.8000n 0 40.9000n {vdd})
VD2 D2 0 pwl(0.0000n 0)
VD3 D3 0 pwl(0.0000n 0)
VD4 D4 0 pwl(0.0000n 0 20.8000n 0 20.9000n {vdd} 40.8000n {vdd} 40.9000n 0)
VD5 D5 0 pwl(0.0000n 0 20.8000n 0 20.9000n {vdd} 40.8000n {vdd} 40.9000n 0)
VD6 D6 0 pwl(0.0000n 0 40.8000n 0 40.9000n {vdd})
VD7 D7 0 pwl(0.0000n 0 20.8000n 0 20.9000n {vdd})
VD8 D8 0 pwl(0.0000n 0)
VD9 D9 0 pwl(0.0000n 0 20.8000n 0 20.9000n {vdd} 40.8000n {vdd} 40.9000n 0)
VD10 D10 0 pwl(0.0000n 0 20.8000n 0 20.9000n {vdd} 40.8000n {vdd} 40.9000n 0)
VD11 D11 0 pwl(0.0000n 0)
VSLEEP SLEEP 0 pwl(0.0000n {vdd} 4.0000n {vdd} 4.1000n 0)
VTEST TEST 0 0
.ic v(xdut.xcore.xr0b0.q)=0 v(xdut.xcore.xr0b0.qb)=1.0 v(xdut.xcore.xr0b1.q)=1.0 v(xdut.xcore.xr0b1.qb)=0 v(xdut.xcore.xr0b2.q)=1.0 v(xdut.xcore.xr0b2.qb)=0 v(xdut.xcore.xr0b3.q)=1.0 v(xdut.xcore.xr0b3.qb)=0
.ic v(xdut.xcore.xr0b4.q)=1.0 v(xdut.xcore.xr0b4.qb)=0 v(xdut.xcore.xr0b5.q)=1.0 v(xdut.xcore.xr0b5.qb)=0 v(xdut.xcore.xr0b6.q)=1.0 v(xdut.xcore.xr0b6.qb)=0 v(xdut.xcore.xr0b7.q)=1.0 v(xdut.xcore.xr0b7.qb)=0
.ic v(xdut.xcore.xr0b8.q)=1.0 v(xdut.xcore.xr0b8.qb)=0 v(xdut.xcore.xr0b9.q)=1.0 v(xdut.xcore.xr0b9.qb)=0 v(xdut.xcore.xr0b10.q)=0 v(xdut.xcore.xr0b10.qb)=1.0 v(xdut.xcore.xr0b11.q)=0 v(xdut.xcore.xr0b11.qb)=1.0
.ic v(xdut.xcore.xr0p0.q)=1.0 v(xdut.xcore.xr0p0.qb)=0 v(xdut.xcore.xr0p1.q)=0 v(xdut.xcore.xr0p1.qb)=1.0 v(xdut.xcore.xr0p2.q)=0 v(xdut.xcore.xr0p2.qb)=1.0 v(xdut.xcore.xr0p3.q)=1.0 v(xdut.xcore.xr0p3.qb)=0
.ic v(xdut.xcore.xr1b0.q)=0 v(xdut.xcore.xr1b0.qb)=1.0 v(xdut.xcore.xr1b1.q)=0 v(xdut.xcore.xr1b1.qb)=1.0 v(xdut.xcore.xr1b2.q)=1.0 v(xdut.xcore.xr1b2.qb)=0 v(xdut.xcore.xr1b3.q)=1.0 v(xdut.xcore.xr1b3.qb)=0
.ic v(xdut.xcore.xr1b4.q)=1.0 v(xdut.xcore.xr1b4.qb)=0 v(xdut.xcore.xr1b5.q)=1.0 v(xdut.xcore.xr1b5.qb)=0 v(xdut.xcore.xr1b6.q)=1.0 v(xdut.xcore.xr1b6.qb)=0 v(xdut.xcore.xr1b7.q)=1.0 v(xdut.xcore.xr1b7.qb)=0
.ic v(xdut.xcore.xr1b8.q)=1.0 v(xdut.xcore.xr1b8.qb)=0 v(xdut.xcore.xr1b9.q)=1.0 v(xdut.xcore.xr1b9.qb)=0 v(xdut.xcore.xr1b10.q)=1.0 v(xdut.xcore.xr1b10.qb)=0 v(xdut.xcore.xr1b11.q)=1.0 v(xdut.xcore.xr1b11.qb)=0
.ic v(xdut.xcore.xr1p0.q)=0 v(xdut.xcore.xr1p0.qb)=1.0 v(xdut.xcore.xr1p1.q)=1.0 v(xdut.xcore.xr1p1.qb)=0 v(xdut.xcore.xr1p2.q)=0 v(xdut.xcore.xr1p2.qb)=1.0 v(xdut.xcore.xr1p3.q)=1.0 v(xdut.xcore.xr1p3.qb)=0
.ic v(xdut.xcore.xr2b0.q)=0 v(xdut.xcore.xr2b0.qb)=1.0 v(xdut.xcore.xr2b1.q)=0 v(xdut.xcore.xr2b1.qb)=1.0 v(xdut.xcore.xr2b2.q)=0 v(xdut.xcore.xr2b2.qb)=1.0 v(xdut.xcore.xr2b3.q)=0 v(xdut.xcore.xr2b3.qb)=1.0
.ic v(xdut.xcore.xr2b4.q)=1.0 v(xdut.xcore.xr2b4.qb)=0 v(xdut.xcore.xr2b5.q)=0 v(xdut.xcore.xr2b5.qb)=1.0 v(xdut.xcore.xr2b6.q)=1.0 v(xdut.xcore.xr2b6.qb)=0 v(xdut.xcore.xr2b7.q)=1.0 v(xdut.xcore.xr2b7.qb)=0
.ic v(xdut.xcore.xr2b8.q)=0 v(xdut.xcore.xr2b8.qb)=1.0 v(xdut.xcore.xr2b9.q)=1.0 v(xdut.xcore.xr2b9.qb)=0 v(xdut.xcore.xr2b10.q)=0 v(xdut.xcore.xr2b10.qb)=1.0 v(xdut.xcore.xr2b11.q)=0 v(xdut.xcore.xr2b11.qb)=1.0
.ic v(xdut.xcore.xr2p0.q)=0 v(xdut.xcore.xr2p0.qb)=1.0 v(xdut.xcore.xr2p1.q)=0 v(xdut.xcore.xr2p1.qb)=1.0 v(xdut.xcore.xr2p2.q)=1.0 v(xdut.xcore.xr2p2.qb)=0 v(xdut.xcore.xr2p3.q)=0 v(xdut.xcore.xr2p3.qb)=1.0
.ic v(xdut.xcore.xr3b0.q)=1.0 v(xdut.xcore.xr3b0.qb)=0 v(xdut.xcore.xr3b1.q)=1.0 v(xdut.xcore.xr3b1.qb)=0 v(xdut.xcore.xr3b2.q)=0 v(xdut.xcore.xr3b2.qb)=1.0 v(xdut.xcore.xr3b3.q)=0 v(xdut.xcore.xr3b3.qb)=1.0
.ic v(xdut.xcore.xr3b4.q)=1.0 v(xdut.xcore.xr3b4.qb)=0 v(xdut.xcore.xr3b5.q)=1.0 v(xdut.xcore.xr3b5.qb)=0 v(xdut.xcore.xr3b6.q)=1.0 v(xdut.xcore.xr3b6.qb)=0 v(xdut.xcore.xr3b7.q)=1.0 v(xdut.xcore.xr3b7.qb)=0
.ic v(xdut.xcore.xr3b8.q)=0 v(xdut.xcore.xr3b8.qb)=1.0 v(xdut.xcore.xr3b9.q)=0 v(xdut.xcore.xr3b9.qb)=1.0 v(xdut.xcore.xr3b10.q)=0 v(xdut.xcore.xr3b10.qb)=1.0 v(xdut.xcore.xr3b11.q)=1.0 v(xdut.xcore.xr3b11.qb)=0
.ic v(xdut.xcore.xr3p0.q)=1.0 v(xdut.xcore.xr3p0.qb)=0 v(xdut.xcore.xr3p1.q)=1.0 v(xdut.xcore.xr3p1.qb)=0 v(xdut.xcore.xr3p2.q)=1.0 v(xdut.xcore.xr3p2.qb)=0 v(xdut.xcore.xr3p3.q)=0 v(xdut.xcore.xr3p3.qb)=1.0
.ic v(xdut.xcore.xr4b0.q)=1.0 v(xdut.xcore.xr4b0.qb)=0 v(xdut.xcore.xr4b1.q)=0 v(xdut.xcore.xr4b1.qb)=1.0 v(xdut.xcore.xr4b2.q)=1.0 v(xdut.xcore.xr4b2.qb)=0 v(xdut.xcore.xr4b3.q)=0 v(xdut.xcore.xr4b3.qb)=1.0
.ic v(xdut.xcore.xr4b4.q)=0 v(xdut.xcore.xr4b4.qb)=1.0 v(xdut.xcore.xr4b5.q)=1.0 v(xdut.xcore.xr4b5.qb)=0 v(xdut.xcore.xr4b6.q)=1.0 v(xdut.xcore.xr4b6.qb)=0 v(xdut.xcore.xr4b7.q)=0 v(xdut.xcore.xr4b7.qb)=1.0
.ic v(xdut.xcore.xr4b8.q)=0 v(xdut.xcore.xr4b8.qb)=1.0 v(xdut.xcore.xr4b9.q)=0 v(xdut.xcore.xr4b9.qb)=1.0 v(xdut.xcore.xr4b10.q)=1.0 v(xdut.xcore.xr4b10.qb)=0 v(xdut.xcore.xr4b11.q)=1.0 v(xdut.xcore.xr4b11.qb)=0
.ic v(xdut.xcore.xr4p0.q)=0 v(xdut.xcore.xr4p0.qb)=1.0 v(xdut.xcore.xr4p1.q)=1.0 v(xdut.xcore.xr4p1.qb)=0 v(xdut.xcore.xr4p2.q)=1.0 v(xdut.xcore.xr4p2.qb)=0 v(xdut.xcore.xr4p3.q)=0 v(xdut.xcore.xr4p3.qb)=1.0
.ic v(xdut.xcore.xr5b0.q)=1.0 v(xdut.xcore.xr5b0.qb)=0 v(xdut.xcore.xr5b1.q)=0 v(xdut.xcore.xr5b1.qb)=1.0 v(xdut.xcore.xr5b2.q)=0 v(xdut.xcore.xr5b2.qb)=1.0 v(xdut.xcore.xr5b3.q)=0 v(xdut.xcore.xr5b3.qb)=1.0
.ic v(xdut.xcore.xr5b4.q)=1.0 v(xdut.xcore.xr5b4.qb)=0 v(xdut.xcore.xr5b5.q)=1.0 v(xdut.xcore.xr5b5.qb)=0 v(xdut.xcore.xr5b6.q)=0 v(xdut.xcore.xr5b6.qb)=1.0 v(xdut.xcore.xr5b7.q)=1.0 v(xdut.xcore.xr5b7.qb)=0
.ic v(xdut.xcore.xr5b8.q)=0 v(xdut.xcore.xr5b8.qb)=1.0 v(xdut.xcore.xr5b9.q)=1.0 v(xdut.xcore.xr5b9.qb)=0 v(xdut.xcore.xr5b10.q)=1.0 v(xdut.xcore.xr5b10.qb)=0 v(xdut.xcore.xr5b11.q)=0 v(xdut.xcore.xr5b11.qb)=1.0
.ic v(xdut.xcore.xr5p0.q)=0 v(xdut.xcore.xr5p0.qb)=1.0 v(xdut.xcore.xr5p1.q)=1.0 v(xdut.xcore.xr5p1.qb)=0 v(xdut.xcore.xr5p2.q)=1.0 v(xdut.xcore.xr5p2.qb)=0 v(xdut.xcore.xr5p3.q)=0 v(xdut.xcore.xr5p3.qb)=1.0
.ic v(xdut.xcore.xr6b0.q)=0 v(xdut.xcore.xr6b0.qb)=1.0 v(xdut.xcore.xr6b1.q)=0 v(xdut.xcore.xr6b1.qb)=1.0 v(xdut.xcore.xr6b2.q)=0 v(xdut.xcore.xr6b2.qb)=1.0 v(xdut.xcore.xr6b3.q)=0 v(xdut.xcore.xr6b3.qb)=1.0
.ic v(xdut.xcore.xr6b4.q)=1.0 v(xdut.xcore.xr6b4.qb)=0 v(xdut.xcore.xr6b5.q)=1.0 v(xdut.xcore.xr6b5.qb)=0 v(xdut.xcore.xr6b6.q)=0 v(xdut.xcore.xr6b6.qb)=1.0 v(xdut.xcore.xr6b7.q)=0 v(xdut.xcore.xr6b7.qb)=1.0
.ic v(xdut.xcore.xr6b8.q)=0 v(xdut.xcore.xr6b8.qb)=1.0 v(xdut.xcore.xr6b9.q)=0 v(xdut.xcore.xr6b9.qb)=1.0 v(xdut.xcore.xr6b10.q)=1.0 v(xdut.xcore.xr6b10.qb)=0 v(xdut.xcore.xr6b11.q)=0 v(xdut.xcore.xr6b11.qb)=1.0
.ic v(xdut.xcore.xr6p0.q)=1.0 v(xdut.xcore.xr6p0.qb)=0 v(xdut.xcore.xr6p1.q)=1.0 v(xdut.xcore.xr6p1.qb)=0 v(xdut.xcore.xr6p2.q)=0 v(xdut.xcore.xr6p2.qb)=1.0 v(xdut.xcore.xr6p3.q)=0 v(xdut.xcore.xr6p3.qb)=1.0
.ic v(xdut.xcore.xr7b0.q)=1.0 v(xdut.xcore.xr7b0.qb)=0 v(xdut.xcore.xr7b1.q)=0 v(xdut.xcore.xr7b1.qb)=1.0 v(xdut.xcore.xr7b2.q)=0 v(xdut.xcore.xr7b2.qb)=1.0 v(xdut.xcore.xr7b3.q)=0 v(xdut.xcore.xr7b3.qb)=1.0
.ic v(xdut.xcore.xr7b4.q)=0 v(xdut.xcore.xr7b4.qb)=1.0 v(xdut.xcore.xr7b5.q)=1.0 v(xdut.xcore.xr7b5.qb)=0 v(xdut.xcore.xr7b6.q)=1.0 v(xdut.xcore.xr7b6.qb)=0 v(xdut.xcore.xr7b7.q)=1.0 v(xdut.xcore.xr7b7.qb)=0
.ic v(xdut.xcore.xr7b8.q)=0 v(xdut.xcore.xr7b8.qb)=1.0 v(xdut.xcore.xr7b9.q)=0 v(xdut.xcore.xr7b9.qb)=1.0 v(xdut.xcore.xr7b10.q)=1.0 v(xdut.xcore.xr7b10.qb)=0 v(xdut.xcore.xr7b11.q)=0 v(xdut.xcore.xr7b11.qb)=1.0
.ic v(xdut.xcore.xr7p0.q)=1.0 v(xdut.xcore.xr7p0.qb)=0 v(xdut.xcore.xr7p1.q)=0 v(xdut.xcore.xr7p1.qb)=1.0 v(xdut.xcore.xr7p2.q)=1.0 v(xdut.xcore.xr7p2.qb)=0 v(xdut.xcore.xr7p3.q)=0 v(xdut.xcore.xr7p3.qb)=1.0
.ic v(xdut.xcore.xr8b0.q)=1.0 v(xdut.xcore.xr8b0.qb)=0 v(xdut.xcore.xr8b1.q)=1.0 v(xdut.xcore.xr8b1.qb)=0 v(xdut.xcore.xr8b2.q)=1.0 v(xdut.xcore.xr8b2.qb)=0 v(xdut.xcore.xr8b3.q)=1.0 v(xdut.xcore.xr8b3.qb)=0
.ic v(xdut.xcore.xr8b4.q)=1.0 v(xdut.xcore.xr8b4.qb)=0 v(xdut.xcore.xr8b5.q)=0 v(xdut.xcore.xr8b5.qb)=1.0 v(xdut.xcore.xr8b6.q)=1.0 v(xdut.xcore.xr8b6.qb)=0 v(xdut.xcore.xr8b7.q)=1.0 v(xdut.xcore.xr8b7.qb)=0
.ic v(xdut.xcore.xr8b8.q)=0 v(xdut.xcore.xr8b8.qb)=1.0 v(xdut.xcore.xr8b9.q)=1.0 v(xdut.xcore.xr8b9.qb)=0 v(xdut.xcore.xr8b10.q)=0 v(xdut.xcore.xr8b10.qb)=1.0 v(xdut.xcore.xr8b11.q)=1.0 v(xdut.xcore.xr8b11.qb)=0
.ic v(xdut.xcore.xr8p0.q)=1.0 v(xdut.xcore.xr8p0.qb)=0 v(xdut.xcore.xr8p1.q)=0 v(xdut.xcore.xr8p1.qb)=1.0 v(xdut.xcore.xr8p2.q)=0 v(xdut.xcore.xr8p2.qb)=1.0 v(xdut.xcore.xr8p3.q)=1.0 v(xdut.xcore.xr8p3.qb)=0
.ic v(xdut.xcore.xr9b0.q)=1.0 v(xdut.xcore.xr9b0.qb)=0 v(xdut.xcore.xr9b1.q)=1.0 v(xdut.xcore.xr9b1.qb)=0 v(xdut.xcore.xr9b2.q)=1.0 v(xdut.xcore.xr9b2.qb)=0 v(xdut.xcore.xr9b3.q)=1.0 v(xdut.xcore.xr9b3.qb)=0
.ic v(xdut.xcore.xr9b4.q)=0 v(xdut.xcore.xr9b4.qb)=1.0 v(xdut.xcore.xr9b5.q)=0 v(xdut.xcore.xr9b5.qb)=1.0 v(xdut.xcore.xr9b6.q)=0 v(xdut.xcore.xr9b6.qb)=1.0 v(xdut.xcore.xr9b7.q)=0 v(xdut.xcore.xr9b7.qb)=1.0
.ic v(xdut.xcore.xr9b8.q)=1.0 v(xdut.xcore.xr9b8.qb)=0 v(xdut.xcore.xr9b9.q)=1.0 v(xdut.xcore.xr9b9.qb)=0 v(xdut.xcore.xr9b10.q)=0 v(xdut.xcore.xr9b10.qb)=1.0 v(xdut.xcore.xr9b11.q)=0 v(xdut.xcore.xr9b11.qb)=1.0
.ic v(xdut.xcore.xr9p0.q)=0 v(xdut.xcore.xr9p0.qb)=1.0 v(xdut.xcore.xr9p1.q)=1.0 v(xdut.xcore.xr9p1.qb)=0 v(xdut.xcore.xr9p2.q)=1.0 v(xdut.xcore.xr9p2.qb)=0 v(xdut.xcore.xr9p3.q)=0 v(xdut.xcore.xr9p3.qb)=1.0
.ic v(xdut.xcore.xr10b0.q)=0 v(xdut.xcore.xr10b0.qb)=1.0 v(xdut.xcore.xr10b1.q)=1.0 v(xdut.xcore.xr10b1.qb)=0 v(xdut.xcore.xr10b2.q)=0 v(xdut.xcore.xr10b2.qb)=1.0 v(xdut.xcore.xr10b3.q)=0 v(xdut.xcore.xr10b3.qb)=1.0
.ic v(xdut.xcore.xr10b4.q)=1.0 v(xdut.xcore.xr10b4.qb)=0 v(xdut.xcore.xr10b5.q)=1.0 v(xdut.xcore.xr10b5.qb)=0 v(xdut.xcore.xr10b6.q)=0 v(xdut.xcore.xr10b6.qb)=1.0 v(xdut.xcore.xr10b7.q)=1.0 v(xdut.xcore.xr10b7.qb)=0
.ic v(xdut.xcore.xr10b8.q)=0 v(xdut.xcore.xr10b8.qb)=1.0 v(xdut.xcore.xr10b9.q)=1.0 v(xdut.xcore.xr10b9.qb)=0 v(xdut.xcore.xr10b10.q)=1.0 v(xdut.xcore.xr10b10.qb)=0 v(xdut.xcore.xr10b11.q)=0 v(xdut.xcore.xr10b11.qb)=1.0
.ic v(xdut.xcore.xr10p0.q)=0 v(xdut.xcore.xr10p0.qb)=1.0 v(xdut.xcore.xr10p1.q)=1.0 v(xdut.xcore.xr10p1.qb)=0 v(xdut.xcore.xr10p2.q)=1.0 v(xdut.xcore.xr10p2.qb)=0 v(xdut.xcore.xr10p3.q)=0 v(xdut.xcore.xr10p3.qb)=1.0
.ic v(xdut.xcore.xr11b0.q)=1.0 v(xdut.xcore.xr11b0.qb)=0 v(xdut.xcore.xr11b1.q)=0 v(xdut.xcore.xr11b1.qb)=1.0 v(xdut.xcore.xr11b2.q)=0 v(xdut.xcore.xr11b2.qb)=1.0 v(xdut.xcore.xr11b3.q)=1.0 v(xdut.xcore.xr11b3.qb)=0
.ic v(xdut.xcore.xr11b4.q)=1.0 v(xdut.xcore.xr11b4.qb)=0 v(xdut.xcore.xr11b5.q)=0 v(xdut.xcore.xr11b5.qb)=1.0 v(xdut.xcore.xr11b6.q)=1.0 v(xdut.xcore.xr11b6.qb)=0 v(xdut.xcore.xr11b7.q)=1.0 v(xdut.xcore.xr11b7.qb)=0
.ic v(xdut.xcore.xr11b8.q)=0 v(xdut.xcore.xr11b8.qb)=1.0 v(xdut.xcore.xr11b9.q)=1.0 v(xdut.xcore.xr11b9.qb)=0 v(xdut.xcore.xr11b10.q)=0 v(xdut.xcore.xr11b10.qb)=1.0 v(xdut.xcore.xr11b11.q)=0 v(xdut.xcore.xr11b11.qb)=1.0
.ic v(xdut.xcore.xr11p0.q)=0 v(xdut.xcore.xr11p0.qb)=1.0 v(xdut.xcore.xr11p1.q)=1.0 v(xdut.xcore.xr11p1.qb)=0 v(xdut.xcore.xr11p2.q)=1.0 v(xdut.xcore.xr11p2.qb)=0 v(xdut.xcore.xr11p3.q)=0 v(xdut.xcore.xr11p3.qb)=1.0
.ic v(xdut.xcore.xr12b0.q)=1.0 v(xdut.xcore.xr12b0.qb)=0 v(xdut.xcore.xr12b1.q)=1.0 v(xdut.xcore.xr12b1.qb)=0 v(xdut.xcore.xr12b2.q)=0 v(xdut.xcore.xr12b2.qb)=1.0 v(xdut.xcore.xr12b3.q)=0 v(xdut.xcore.xr12b3.qb)=1.0
.ic v(xdut.xcore.xr12b4.q)=0 v(xdut.xcore.xr12b4.qb)=1.0 v(xdut.xcore.xr12b5.q)=0 v(xdut.xcore.xr12b5.qb)=1.0 v(xdut.xcore.xr12b6.q)=1.0 v(xdut.xcore.xr12b6.qb)=0 v(xdut.xcore.xr12b7.q)=1.0 v(xdut.xcore.xr12b7.qb)=0
.ic v(xdut.xcore.xr12b8.q)=0 v(xdut.xcore.xr12b8.qb)=1.0 v(xdut.xcore.xr12b9.q)=0 v(xdut.xcore.xr12b9.qb)=1.0 v(xdut.xcore.xr12b10.q)=0 v(xdut.xcore.xr12b10.qb)=1.0 v(xdut.xcore.xr12b11.q)=0 v(xdut.xcore.xr12b11.qb)=1.0
.ic v(xdut.xcore.xr12p0.q)=0 v(xdut.xcore.xr12p0.qb)=1.0 v(xdut.xcore.xr12p1.q)=0 v(xdut.xcore.xr12p1.qb)=1.0 v(xdut.xcore.xr12p2.q)=1.0 v(xdut.xcore.xr12p2.qb)=0 v(xdut.xcore.xr12p3.q)=0 v(xdut.xcore.xr12p3.qb)=1.0
.ic v(xdut.xcore.xr13b0.q)=1.0 v(xdut.xcore.xr13b0.qb)=0 v(xdut.xcore.xr13b1.q)=1.0 v(xdut.xcore.xr13b1.qb)=0 v(xdut.xcore.xr13b2.q)=1.0 v(xdut.xcore.xr13b2.qb)=0 v(xdut.xcore.xr13b3.q)=1.0 v(xdut.xcore.xr13b3.qb)=0
.ic v(xdut.xcore.xr13b4.q)=0 v(xdut.xcore.xr13b4.qb)=1.0 v(xdut.xcore.xr13b5.q)=0 v(xdut.xcore.xr13b5.qb)=1.0 v(xdut.xcore.xr13b6.q)=0 v(xdut.xcore.xr13b6.qb)=1.0 v(xdut.xcore.xr13b7.q)=0 v(xdut.xcore.xr13b7.qb)=1.0
.ic v(xdut.xcore.xr13b8.q)=0 v(xdut.xcore.xr13b8.qb)=1.0 v(xdut.xcore.xr13b9.q)=0 v(xdut.xcore.xr13b9.qb)=1.0 v(xdut.xcore.xr13b10.q)=1.0 v(xdut.xcore.xr13b10.qb)=0 v(xdut.xcore.xr13b11.q)=0 v(xdut.xcore.xr13b11.qb)=1.0
.ic v(xdut.xcore.xr13p0.q)=1.0 v(xdut.xcore.xr13p0.qb)=0 v(xdut.xcore.xr13p1.q)=0 v(xdut.xcore.xr13p1.qb)=1.0 v(xdut.xcore.xr13p2.q)=1.0 v(xdut.xcore.xr13p2.qb)=0 v(xdut.xcore.xr13p3.q)=0 v(xdut.xcore.xr13p3.qb)=1.0
.ic v(xdut.xcore.xr14b0.q)=0 v(xdut.xcore.xr14b0.qb)=1.0 v(xdut.xcore.xr14b1.q)=1.0 v(xdut.xcore.xr14b1.qb)=0 v(xdut.xcore.xr14b2.q)=1.0 v(xdut.xcore.xr14b2.qb)=0 v(xdut.xcore.xr14b3.q)=1.0 v(xdut.xcore.xr14b3.qb)=0
.ic v(xdut.xcore.xr14b4.q)=1.0 v(xdut.xcore.xr14b4.qb)=0 v(xdut.xcore.xr14b5.q)=1.0 v(xdut.xcore.xr14b5.qb)=0 v(xdut.xcore.xr14b6.q)=1.0 v(xdut.xcore.xr14b6.qb)=0 v(xdut.xcore.xr14b7.q)=0 v(xdut.xcore.xr14b7.qb)=1.0
.ic v(xdut.xcore.xr14b8.q)=1.0 v(xdut.xcore.xr14b8.qb)=0 v(xdut.xcore.xr14b9.q)=1.0 v(xdut.xcore.xr14b9.qb)=0 v(xdut.xcore.xr14b10.q)=1.0 v(xdut.xcore.xr14b10.qb)=0 v(xdut.xcore.xr14b11.q)=1.0 v(xdut.xcore.xr14b11.qb)=0
.ic v(xdut.xcore.xr14p0.q)=0 v(xdut.xcore.xr14p0.qb)=1.0 v(xdut.xcore.xr14p1.q)=1.0 v(xdut.xcore.xr14p1.qb)=0 v(xdut.xcore.xr14p2.q)=0 v(xdut.xcore.xr14p2.qb)=1.0 v(xdut.xcore.xr14p3.q)=1.0 v(xdut.xcore.xr14p3.qb)=0
.ic v(xdut.xcore.xr15b0.q)=0 v(xdut.xcore.xr15b0.qb)=1.0 v(xdut.xcore.xr15b1.q)=0 v(xdut.xcore.xr15b1.qb)=1.0 v(xdut.xcore.xr15b2.q)=0 v(xdut.xcore.xr15b2.qb)=1.0 v(xdut.xcore.xr15b3.q)=0 v(xdut.xcore.xr15b3.qb)=1.0
.ic v(xdut.xcore.xr15b4.q)=0 v(xdut.xcore.xr15b4.qb)=1.0 v(xdut.xcore.xr15b5.q)=0 v(xdut.xcore.xr15b5.qb)=1.0 v(xdut.xcore.xr15b6.q)=0 v(xdut.xcore.xr15b6.qb)=1.0 v(xdut.xcore.xr15b7.q)=0 v(xdut.xcore.xr15b7.qb)=1.0
.ic v(xdut.xcore.xr15b8.q)=0 v(xdut.xcore.xr15b8.qb)=1.0 v(xdut.xcore.xr15b9.q)=0 v(xdut.xcore.xr15b9.qb)=1.0 v(xdut.xcore.xr15b10.q)=1.0 v(xdut.xcore.xr15b10.qb)=0 v(xdut.xcore.xr15b11.q)=1.0 v(xdut.xcore.xr15b11.qb)=0
.ic v(xdut.xcore.xr15p0.q)=0 v(xdut.xcore.xr15p0.qb)=1.0 v(xdut.xcore.xr15p1.q)=1.0 v(xdut.xcore.xr15p1.qb)=0 v(xdut.xcore.xr15p2.q)=0 v(xdut.xcore.xr15p2.qb)=1.0 v(xdut.xcore.xr15p3.q)=0 v(xdut.xcore.xr15p3.qb)=1.0
.ic v(xdut.xhdr.asleep)={vdd} v(xdut.xhdr.asleepb)=0 v(xdut.xhdr.hg)={vdd} v(xdut.sleepb)=0 v(xdut.xhdr.sd1)={vdd} v(xdut.xhdr.sd2)={vdd} v(xdut.xhdr.sd3)={vdd} v(xdut.xhdr.sd)={vdd} v(xdut.xhdr.nb)=0 v(xdut.ws0)={vdd} v(xdut.wg0)=0
.ic v(xdut.ws1)={vdd} v(xdut.wg1)=0 v(xdut.ws2)={vdd} v(xdut.wg2)=0 v(xdut.ws3)={vdd} v(xdut.wg3)=0 v(xdut.ws4)={vdd} v(xdut.wg4)=0
.ic v(xdut.ws5)={vdd} v(xdut.wg5)=0 v(xdut.ws6)={vdd} v(xdut.wg6)=0 v(xdut.ws7)={vdd} v(xdut.wg7)=0 v(xdut.ws8)={vdd} v(xdut.wg8)=0
.ic v(xdut.ws9)={vdd} v(xdut.wg9)=0 v(xdut.ws10)={vdd} v(xdut.wg10)=0 v(xdut.ws11)={vdd} v(xdut.wg11)=0 v(xdut.ws12)={vdd} v(xdut.wg12)=0
.ic v(xdut.ws13)={vdd} v(xdut.wg13)=0 v(xdut.ws14)={vdd} v(xdut.wg14)=0 v(xdut.ws15)={vdd} v(xdut.wg15)=0 v(SLEEP_PIN)={vdd} v(xbsleep.net1)=0
.ic v(xbclk.net1)={vdd} v(xbwe.net1)={vdd} v(xbse.net1)={vdd} v(xbvalid.net1)={vdd}
.ic v(xbtest.net1)={vdd} v(xbaddr0.net1)={vdd} v(xbaddr1.net1)={vdd} v(xbaddr2.net1)={vdd}
.ic v(xbaddr3.net1)={vdd} v(xbd0.net1)={vdd} v(xbd1.net1)={vdd} v(xbd2.net1)={vdd}
.ic v(xbd3.net1)={vdd} v(xbd4.net1)={vdd} v(xbd5.net1)={vdd} v(xbd6.net1)={vdd}
.ic v(xbd7.net1)={vdd} v(xbd8.net1)={vdd} v(xbd9.net1)={vdd} v(xbd10.net1)={vdd}
.ic v(xbd11.net1)={vdd}
