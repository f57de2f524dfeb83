* margin: searches of 0x010, 0x002, 0x010 and 0x400 over rows 0 to 3 = 0x002, 0x001, 0x800, 0x400: written by scripts/gen_cases.py (generated; do not edit, run make cases)
VCLK CLK 0 pwl(0.0000n 0 11.9500n 0 12.0500n {vdd} 21.9500n {vdd} 22.0500n 0 31.9500n 0 32.0500n {vdd} 41.9500n {vdd} 42.0500n 0 51.9500n 0 52.0500n {vdd} 61.9500n {vdd} 62.0500n 0 71.9500n 0 72.0500n {vdd})
VWE WE 0 pwl(0.0000n 0)
VSE SE 0 pwl(0.0000n 0 8.8000n 0 8.9000n {vdd})
VVALID VALID 0 pwl(0.0000n 0 8.8000n 0 8.9000n {vdd})
VADDR0 ADDR0 0 pwl(0.0000n 0)
VADDR1 ADDR1 0 pwl(0.0000n 0)
VADDR2 ADDR2 0 pwl(0.0000n 0)
VADDR3 ADDR3 0 pwl(0.0000n 0)
VD0 D0 0 pwl(0.0000n 0)
VD1 D1 0 pwl(0.0000n 0 28.8000n 0 28.9000n {vdd} 48.8000n {vdd} 48.9000n 0)
VD2 D2 0 pwl(0.0000n 0)
VD3 D3 0 pwl(0.0000n 0)
VD4 D4 0 pwl(0.0000n 0 8.8000n 0 8.9000n {vdd} 28.8000n {vdd} 28.9000n 0 48.8000n 0 48.9000n {vdd} 68.8000n {vdd} 68.9000n 0)
VD5 D5 0 pwl(0.0000n 0)
VD6 D6 0 pwl(0.0000n 0)
VD7 D7 0 pwl(0.0000n 0)
VD8 D8 0 pwl(0.0000n 0)
VD9 D9 0 pwl(0.0000n 0)
VD10 D10 0 pwl(0.0000n 0 68.8000n 0 68.9000n {vdd})
VD11 D11 0 pwl(0.0000n 0)
VSLEEP SLEEP 0 pwl(0.0000n {vdd} 2.0000n {vdd} 2.1000n 0)
VTEST TEST 0 0
.ic v(xdut.xcore.xr0.xb0.q)=0 v(xdut.xcore.xr0.xb0.qb)=1.0 v(xdut.xcore.xr0.xb1.q)=1.0 v(xdut.xcore.xr0.xb1.qb)=0 v(xdut.xcore.xr0.xb2.q)=0 v(xdut.xcore.xr0.xb2.qb)=1.0 v(xdut.xcore.xr0.xb3.q)=0 v(xdut.xcore.xr0.xb3.qb)=1.0
.ic v(xdut.xcore.xr0.xb4.q)=0 v(xdut.xcore.xr0.xb4.qb)=1.0 v(xdut.xcore.xr0.xb5.q)=0 v(xdut.xcore.xr0.xb5.qb)=1.0 v(xdut.xcore.xr0.xb6.q)=0 v(xdut.xcore.xr0.xb6.qb)=1.0 v(xdut.xcore.xr0.xb7.q)=0 v(xdut.xcore.xr0.xb7.qb)=1.0
.ic v(xdut.xcore.xr0.xb8.q)=0 v(xdut.xcore.xr0.xb8.qb)=1.0 v(xdut.xcore.xr0.xb9.q)=0 v(xdut.xcore.xr0.xb9.qb)=1.0 v(xdut.xcore.xr0.xb10.q)=0 v(xdut.xcore.xr0.xb10.qb)=1.0 v(xdut.xcore.xr0.xb11.q)=0 v(xdut.xcore.xr0.xb11.qb)=1.0
.ic v(xdut.xcore.xr0.xp0.q)=1.0 v(xdut.xcore.xr0.xp0.qb)=0 v(xdut.xcore.xr0.xp1.q)=0 v(xdut.xcore.xr0.xp1.qb)=1.0 v(xdut.xcore.xr0.xp2.q)=0 v(xdut.xcore.xr0.xp2.qb)=1.0 v(xdut.xcore.xr0.xp3.q)=0 v(xdut.xcore.xr0.xp3.qb)=1.0
.ic v(xdut.xcore.xr1.xb0.q)=1.0 v(xdut.xcore.xr1.xb0.qb)=0 v(xdut.xcore.xr1.xb1.q)=0 v(xdut.xcore.xr1.xb1.qb)=1.0 v(xdut.xcore.xr1.xb2.q)=0 v(xdut.xcore.xr1.xb2.qb)=1.0 v(xdut.xcore.xr1.xb3.q)=0 v(xdut.xcore.xr1.xb3.qb)=1.0
.ic v(xdut.xcore.xr1.xb4.q)=0 v(xdut.xcore.xr1.xb4.qb)=1.0 v(xdut.xcore.xr1.xb5.q)=0 v(xdut.xcore.xr1.xb5.qb)=1.0 v(xdut.xcore.xr1.xb6.q)=0 v(xdut.xcore.xr1.xb6.qb)=1.0 v(xdut.xcore.xr1.xb7.q)=0 v(xdut.xcore.xr1.xb7.qb)=1.0
.ic v(xdut.xcore.xr1.xb8.q)=0 v(xdut.xcore.xr1.xb8.qb)=1.0 v(xdut.xcore.xr1.xb9.q)=0 v(xdut.xcore.xr1.xb9.qb)=1.0 v(xdut.xcore.xr1.xb10.q)=0 v(xdut.xcore.xr1.xb10.qb)=1.0 v(xdut.xcore.xr1.xb11.q)=0 v(xdut.xcore.xr1.xb11.qb)=1.0
.ic v(xdut.xcore.xr1.xp0.q)=1.0 v(xdut.xcore.xr1.xp0.qb)=0 v(xdut.xcore.xr1.xp1.q)=0 v(xdut.xcore.xr1.xp1.qb)=1.0 v(xdut.xcore.xr1.xp2.q)=0 v(xdut.xcore.xr1.xp2.qb)=1.0 v(xdut.xcore.xr1.xp3.q)=0 v(xdut.xcore.xr1.xp3.qb)=1.0
.ic v(xdut.xcore.xr2.xb0.q)=0 v(xdut.xcore.xr2.xb0.qb)=1.0 v(xdut.xcore.xr2.xb1.q)=0 v(xdut.xcore.xr2.xb1.qb)=1.0 v(xdut.xcore.xr2.xb2.q)=0 v(xdut.xcore.xr2.xb2.qb)=1.0 v(xdut.xcore.xr2.xb3.q)=0 v(xdut.xcore.xr2.xb3.qb)=1.0
.ic v(xdut.xcore.xr2.xb4.q)=0 v(xdut.xcore.xr2.xb4.qb)=1.0 v(xdut.xcore.xr2.xb5.q)=0 v(xdut.xcore.xr2.xb5.qb)=1.0 v(xdut.xcore.xr2.xb6.q)=0 v(xdut.xcore.xr2.xb6.qb)=1.0 v(xdut.xcore.xr2.xb7.q)=0 v(xdut.xcore.xr2.xb7.qb)=1.0
.ic v(xdut.xcore.xr2.xb8.q)=0 v(xdut.xcore.xr2.xb8.qb)=1.0 v(xdut.xcore.xr2.xb9.q)=0 v(xdut.xcore.xr2.xb9.qb)=1.0 v(xdut.xcore.xr2.xb10.q)=0 v(xdut.xcore.xr2.xb10.qb)=1.0 v(xdut.xcore.xr2.xb11.q)=1.0 v(xdut.xcore.xr2.xb11.qb)=0
.ic v(xdut.xcore.xr2.xp0.q)=1.0 v(xdut.xcore.xr2.xp0.qb)=0 v(xdut.xcore.xr2.xp1.q)=0 v(xdut.xcore.xr2.xp1.qb)=1.0 v(xdut.xcore.xr2.xp2.q)=0 v(xdut.xcore.xr2.xp2.qb)=1.0 v(xdut.xcore.xr2.xp3.q)=0 v(xdut.xcore.xr2.xp3.qb)=1.0
.ic v(xdut.xcore.xr3.xb0.q)=0 v(xdut.xcore.xr3.xb0.qb)=1.0 v(xdut.xcore.xr3.xb1.q)=0 v(xdut.xcore.xr3.xb1.qb)=1.0 v(xdut.xcore.xr3.xb2.q)=0 v(xdut.xcore.xr3.xb2.qb)=1.0 v(xdut.xcore.xr3.xb3.q)=0 v(xdut.xcore.xr3.xb3.qb)=1.0
.ic v(xdut.xcore.xr3.xb4.q)=0 v(xdut.xcore.xr3.xb4.qb)=1.0 v(xdut.xcore.xr3.xb5.q)=0 v(xdut.xcore.xr3.xb5.qb)=1.0 v(xdut.xcore.xr3.xb6.q)=0 v(xdut.xcore.xr3.xb6.qb)=1.0 v(xdut.xcore.xr3.xb7.q)=0 v(xdut.xcore.xr3.xb7.qb)=1.0
.ic v(xdut.xcore.xr3.xb8.q)=0 v(xdut.xcore.xr3.xb8.qb)=1.0 v(xdut.xcore.xr3.xb9.q)=0 v(xdut.xcore.xr3.xb9.qb)=1.0 v(xdut.xcore.xr3.xb10.q)=1.0 v(xdut.xcore.xr3.xb10.qb)=0 v(xdut.xcore.xr3.xb11.q)=0 v(xdut.xcore.xr3.xb11.qb)=1.0
.ic v(xdut.xcore.xr3.xp0.q)=1.0 v(xdut.xcore.xr3.xp0.qb)=0 v(xdut.xcore.xr3.xp1.q)=0 v(xdut.xcore.xr3.xp1.qb)=1.0 v(xdut.xcore.xr3.xp2.q)=0 v(xdut.xcore.xr3.xp2.qb)=1.0 v(xdut.xcore.xr3.xp3.q)=0 v(xdut.xcore.xr3.xp3.qb)=1.0
.ic v(xdut.xcore.xr4.xb0.q)=0 v(xdut.xcore.xr4.xb0.qb)=1.0 v(xdut.xcore.xr4.xb1.q)=0 v(xdut.xcore.xr4.xb1.qb)=1.0 v(xdut.xcore.xr4.xb2.q)=0 v(xdut.xcore.xr4.xb2.qb)=1.0 v(xdut.xcore.xr4.xb3.q)=1.0 v(xdut.xcore.xr4.xb3.qb)=0
.ic v(xdut.xcore.xr4.xb4.q)=0 v(xdut.xcore.xr4.xb4.qb)=1.0 v(xdut.xcore.xr4.xb5.q)=0 v(xdut.xcore.xr4.xb5.qb)=1.0 v(xdut.xcore.xr4.xb6.q)=0 v(xdut.xcore.xr4.xb6.qb)=1.0 v(xdut.xcore.xr4.xb7.q)=0 v(xdut.xcore.xr4.xb7.qb)=1.0
.ic v(xdut.xcore.xr4.xb8.q)=1.0 v(xdut.xcore.xr4.xb8.qb)=0 v(xdut.xcore.xr4.xb9.q)=0 v(xdut.xcore.xr4.xb9.qb)=1.0 v(xdut.xcore.xr4.xb10.q)=1.0 v(xdut.xcore.xr4.xb10.qb)=0 v(xdut.xcore.xr4.xb11.q)=1.0 v(xdut.xcore.xr4.xb11.qb)=0
.ic v(xdut.xcore.xr4.xp0.q)=0 v(xdut.xcore.xr4.xp0.qb)=1.0 v(xdut.xcore.xr4.xp1.q)=0 v(xdut.xcore.xr4.xp1.qb)=1.0 v(xdut.xcore.xr4.xp2.q)=1.0 v(xdut.xcore.xr4.xp2.qb)=0 v(xdut.xcore.xr4.xp3.q)=0 v(xdut.xcore.xr4.xp3.qb)=1.0
.ic v(xdut.xcore.xr5.xb0.q)=1.0 v(xdut.xcore.xr5.xb0.qb)=0 v(xdut.xcore.xr5.xb1.q)=0 v(xdut.xcore.xr5.xb1.qb)=1.0 v(xdut.xcore.xr5.xb2.q)=0 v(xdut.xcore.xr5.xb2.qb)=1.0 v(xdut.xcore.xr5.xb3.q)=0 v(xdut.xcore.xr5.xb3.qb)=1.0
.ic v(xdut.xcore.xr5.xb4.q)=1.0 v(xdut.xcore.xr5.xb4.qb)=0 v(xdut.xcore.xr5.xb5.q)=0 v(xdut.xcore.xr5.xb5.qb)=1.0 v(xdut.xcore.xr5.xb6.q)=1.0 v(xdut.xcore.xr5.xb6.qb)=0 v(xdut.xcore.xr5.xb7.q)=1.0 v(xdut.xcore.xr5.xb7.qb)=0
.ic v(xdut.xcore.xr5.xb8.q)=0 v(xdut.xcore.xr5.xb8.qb)=1.0 v(xdut.xcore.xr5.xb9.q)=0 v(xdut.xcore.xr5.xb9.qb)=1.0 v(xdut.xcore.xr5.xb10.q)=0 v(xdut.xcore.xr5.xb10.qb)=1.0 v(xdut.xcore.xr5.xb11.q)=1.0 v(xdut.xcore.xr5.xb11.qb)=0
.ic v(xdut.xcore.xr5.xp0.q)=1.0 v(xdut.xcore.xr5.xp0.qb)=0 v(xdut.xcore.xr5.xp1.q)=0 v(xdut.xcore.xr5.xp1.qb)=1.0 v(xdut.xcore.xr5.xp2.q)=1.0 v(xdut.xcore.xr5.xp2.qb)=0 v(xdut.xcore.xr5.xp3.q)=0 v(xdut.xcore.xr5.xp3.qb)=1.0
.ic v(xdut.xcore.xr6.xb0.q)=1.0 v(xdut.xcore.xr6.xb0.qb)=0 v(xdut.xcore.xr6.xb1.q)=0 v(xdut.xcore.xr6.xb1.qb)=1.0 v(xdut.xcore.xr6.xb2.q)=1.0 v(xdut.xcore.xr6.xb2.qb)=0 v(xdut.xcore.xr6.xb3.q)=0 v(xdut.xcore.xr6.xb3.qb)=1.0
.ic v(xdut.xcore.xr6.xb4.q)=1.0 v(xdut.xcore.xr6.xb4.qb)=0 v(xdut.xcore.xr6.xb5.q)=0 v(xdut.xcore.xr6.xb5.qb)=1.0 v(xdut.xcore.xr6.xb6.q)=1.0 v(xdut.xcore.xr6.xb6.qb)=0 v(xdut.xcore.xr6.xb7.q)=1.0 v(xdut.xcore.xr6.xb7.qb)=0
.ic v(xdut.xcore.xr6.xb8.q)=1.0 v(xdut.xcore.xr6.xb8.qb)=0 v(xdut.xcore.xr6.xb9.q)=0 v(xdut.xcore.xr6.xb9.qb)=1.0 v(xdut.xcore.xr6.xb10.q)=0 v(xdut.xcore.xr6.xb10.qb)=1.0 v(xdut.xcore.xr6.xb11.q)=0 v(xdut.xcore.xr6.xb11.qb)=1.0
.ic v(xdut.xcore.xr6.xp0.q)=0 v(xdut.xcore.xr6.xp0.qb)=1.0 v(xdut.xcore.xr6.xp1.q)=1.0 v(xdut.xcore.xr6.xp1.qb)=0 v(xdut.xcore.xr6.xp2.q)=1.0 v(xdut.xcore.xr6.xp2.qb)=0 v(xdut.xcore.xr6.xp3.q)=0 v(xdut.xcore.xr6.xp3.qb)=1.0
.ic v(xdut.xcore.xr7.xb0.q)=1.0 v(xdut.xcore.xr7.xb0.qb)=0 v(xdut.xcore.xr7.xb1.q)=1.0 v(xdut.xcore.xr7.xb1.qb)=0 v(xdut.xcore.xr7.xb2.q)=0 v(xdut.xcore.xr7.xb2.qb)=1.0 v(xdut.xcore.xr7.xb3.q)=1.0 v(xdut.xcore.xr7.xb3.qb)=0
.ic v(xdut.xcore.xr7.xb4.q)=1.0 v(xdut.xcore.xr7.xb4.qb)=0 v(xdut.xcore.xr7.xb5.q)=1.0 v(xdut.xcore.xr7.xb5.qb)=0 v(xdut.xcore.xr7.xb6.q)=0 v(xdut.xcore.xr7.xb6.qb)=1.0 v(xdut.xcore.xr7.xb7.q)=0 v(xdut.xcore.xr7.xb7.qb)=1.0
.ic v(xdut.xcore.xr7.xb8.q)=0 v(xdut.xcore.xr7.xb8.qb)=1.0 v(xdut.xcore.xr7.xb9.q)=0 v(xdut.xcore.xr7.xb9.qb)=1.0 v(xdut.xcore.xr7.xb10.q)=0 v(xdut.xcore.xr7.xb10.qb)=1.0 v(xdut.xcore.xr7.xb11.q)=0 v(xdut.xcore.xr7.xb11.qb)=1.0
.ic v(xdut.xcore.xr7.xp0.q)=1.0 v(xdut.xcore.xr7.xp0.qb)=0 v(xdut.xcore.xr7.xp1.q)=1.0 v(xdut.xcore.xr7.xp1.qb)=0 v(xdut.xcore.xr7.xp2.q)=1.0 v(xdut.xcore.xr7.xp2.qb)=0 v(xdut.xcore.xr7.xp3.q)=1.0 v(xdut.xcore.xr7.xp3.qb)=0
.ic v(xdut.xcore.xr8.xb0.q)=1.0 v(xdut.xcore.xr8.xb0.qb)=0 v(xdut.xcore.xr8.xb1.q)=1.0 v(xdut.xcore.xr8.xb1.qb)=0 v(xdut.xcore.xr8.xb2.q)=1.0 v(xdut.xcore.xr8.xb2.qb)=0 v(xdut.xcore.xr8.xb3.q)=0 v(xdut.xcore.xr8.xb3.qb)=1.0
.ic v(xdut.xcore.xr8.xb4.q)=1.0 v(xdut.xcore.xr8.xb4.qb)=0 v(xdut.xcore.xr8.xb5.q)=1.0 v(xdut.xcore.xr8.xb5.qb)=0 v(xdut.xcore.xr8.xb6.q)=0 v(xdut.xcore.xr8.xb6.qb)=1.0 v(xdut.xcore.xr8.xb7.q)=1.0 v(xdut.xcore.xr8.xb7.qb)=0
.ic v(xdut.xcore.xr8.xb8.q)=1.0 v(xdut.xcore.xr8.xb8.qb)=0 v(xdut.xcore.xr8.xb9.q)=1.0 v(xdut.xcore.xr8.xb9.qb)=0 v(xdut.xcore.xr8.xb10.q)=0 v(xdut.xcore.xr8.xb10.qb)=1.0 v(xdut.xcore.xr8.xb11.q)=0 v(xdut.xcore.xr8.xb11.qb)=1.0
.ic v(xdut.xcore.xr8.xp0.q)=0 v(xdut.xcore.xr8.xp0.qb)=1.0 v(xdut.xcore.xr8.xp1.q)=0 v(xdut.xcore.xr8.xp1.qb)=1.0 v(xdut.xcore.xr8.xp2.q)=0 v(xdut.xcore.xr8.xp2.qb)=1.0 v(xdut.xcore.xr8.xp3.q)=1.0 v(xdut.xcore.xr8.xp3.qb)=0
.ic v(xdut.xcore.xr9.xb0.q)=1.0 v(xdut.xcore.xr9.xb0.qb)=0 v(xdut.xcore.xr9.xb1.q)=1.0 v(xdut.xcore.xr9.xb1.qb)=0 v(xdut.xcore.xr9.xb2.q)=0 v(xdut.xcore.xr9.xb2.qb)=1.0 v(xdut.xcore.xr9.xb3.q)=1.0 v(xdut.xcore.xr9.xb3.qb)=0
.ic v(xdut.xcore.xr9.xb4.q)=1.0 v(xdut.xcore.xr9.xb4.qb)=0 v(xdut.xcore.xr9.xb5.q)=1.0 v(xdut.xcore.xr9.xb5.qb)=0 v(xdut.xcore.xr9.xb6.q)=0 v(xdut.xcore.xr9.xb6.qb)=1.0 v(xdut.xcore.xr9.xb7.q)=1.0 v(xdut.xcore.xr9.xb7.qb)=0
.ic v(xdut.xcore.xr9.xb8.q)=0 v(xdut.xcore.xr9.xb8.qb)=1.0 v(xdut.xcore.xr9.xb9.q)=0 v(xdut.xcore.xr9.xb9.qb)=1.0 v(xdut.xcore.xr9.xb10.q)=0 v(xdut.xcore.xr9.xb10.qb)=1.0 v(xdut.xcore.xr9.xb11.q)=1.0 v(xdut.xcore.xr9.xb11.qb)=0
.ic v(xdut.xcore.xr9.xp0.q)=1.0 v(xdut.xcore.xr9.xp0.qb)=0 v(xdut.xcore.xr9.xp1.q)=1.0 v(xdut.xcore.xr9.xp1.qb)=0 v(xdut.xcore.xr9.xp2.q)=1.0 v(xdut.xcore.xr9.xp2.qb)=0 v(xdut.xcore.xr9.xp3.q)=0 v(xdut.xcore.xr9.xp3.qb)=1.0
.ic v(xdut.xcore.xr10.xb0.q)=1.0 v(xdut.xcore.xr10.xb0.qb)=0 v(xdut.xcore.xr10.xb1.q)=0 v(xdut.xcore.xr10.xb1.qb)=1.0 v(xdut.xcore.xr10.xb2.q)=1.0 v(xdut.xcore.xr10.xb2.qb)=0 v(xdut.xcore.xr10.xb3.q)=1.0 v(xdut.xcore.xr10.xb3.qb)=0
.ic v(xdut.xcore.xr10.xb4.q)=0 v(xdut.xcore.xr10.xb4.qb)=1.0 v(xdut.xcore.xr10.xb5.q)=1.0 v(xdut.xcore.xr10.xb5.qb)=0 v(xdut.xcore.xr10.xb6.q)=1.0 v(xdut.xcore.xr10.xb6.qb)=0 v(xdut.xcore.xr10.xb7.q)=1.0 v(xdut.xcore.xr10.xb7.qb)=0
.ic v(xdut.xcore.xr10.xb8.q)=1.0 v(xdut.xcore.xr10.xb8.qb)=0 v(xdut.xcore.xr10.xb9.q)=0 v(xdut.xcore.xr10.xb9.qb)=1.0 v(xdut.xcore.xr10.xb10.q)=0 v(xdut.xcore.xr10.xb10.qb)=1.0 v(xdut.xcore.xr10.xb11.q)=1.0 v(xdut.xcore.xr10.xb11.qb)=0
.ic v(xdut.xcore.xr10.xp0.q)=0 v(xdut.xcore.xr10.xp0.qb)=1.0 v(xdut.xcore.xr10.xp1.q)=0 v(xdut.xcore.xr10.xp1.qb)=1.0 v(xdut.xcore.xr10.xp2.q)=0 v(xdut.xcore.xr10.xp2.qb)=1.0 v(xdut.xcore.xr10.xp3.q)=1.0 v(xdut.xcore.xr10.xp3.qb)=0
.ic v(xdut.xcore.xr11.xb0.q)=1.0 v(xdut.xcore.xr11.xb0.qb)=0 v(xdut.xcore.xr11.xb1.q)=1.0 v(xdut.xcore.xr11.xb1.qb)=0 v(xdut.xcore.xr11.xb2.q)=0 v(xdut.xcore.xr11.xb2.qb)=1.0 v(xdut.xcore.xr11.xb3.q)=1.0 v(xdut.xcore.xr11.xb3.qb)=0
.ic v(xdut.xcore.xr11.xb4.q)=1.0 v(xdut.xcore.xr11.xb4.qb)=0 v(xdut.xcore.xr11.xb5.q)=0 v(xdut.xcore.xr11.xb5.qb)=1.0 v(xdut.xcore.xr11.xb6.q)=0 v(xdut.xcore.xr11.xb6.qb)=1.0 v(xdut.xcore.xr11.xb7.q)=1.0 v(xdut.xcore.xr11.xb7.qb)=0
.ic v(xdut.xcore.xr11.xb8.q)=0 v(xdut.xcore.xr11.xb8.qb)=1.0 v(xdut.xcore.xr11.xb9.q)=0 v(xdut.xcore.xr11.xb9.qb)=1.0 v(xdut.xcore.xr11.xb10.q)=0 v(xdut.xcore.xr11.xb10.qb)=1.0 v(xdut.xcore.xr11.xb11.q)=1.0 v(xdut.xcore.xr11.xb11.qb)=0
.ic v(xdut.xcore.xr11.xp0.q)=0 v(xdut.xcore.xr11.xp0.qb)=1.0 v(xdut.xcore.xr11.xp1.q)=1.0 v(xdut.xcore.xr11.xp1.qb)=0 v(xdut.xcore.xr11.xp2.q)=1.0 v(xdut.xcore.xr11.xp2.qb)=0 v(xdut.xcore.xr11.xp3.q)=0 v(xdut.xcore.xr11.xp3.qb)=1.0
.ic v(xdut.xcore.xr12.xb0.q)=0 v(xdut.xcore.xr12.xb0.qb)=1.0 v(xdut.xcore.xr12.xb1.q)=0 v(xdut.xcore.xr12.xb1.qb)=1.0 v(xdut.xcore.xr12.xb2.q)=1.0 v(xdut.xcore.xr12.xb2.qb)=0 v(xdut.xcore.xr12.xb3.q)=1.0 v(xdut.xcore.xr12.xb3.qb)=0
.ic v(xdut.xcore.xr12.xb4.q)=1.0 v(xdut.xcore.xr12.xb4.qb)=0 v(xdut.xcore.xr12.xb5.q)=1.0 v(xdut.xcore.xr12.xb5.qb)=0 v(xdut.xcore.xr12.xb6.q)=1.0 v(xdut.xcore.xr12.xb6.qb)=0 v(xdut.xcore.xr12.xb7.q)=1.0 v(xdut.xcore.xr12.xb7.qb)=0
.ic v(xdut.xcore.xr12.xb8.q)=1.0 v(xdut.xcore.xr12.xb8.qb)=0 v(xdut.xcore.xr12.xb9.q)=0 v(xdut.xcore.xr12.xb9.qb)=1.0 v(xdut.xcore.xr12.xb10.q)=0 v(xdut.xcore.xr12.xb10.qb)=1.0 v(xdut.xcore.xr12.xb11.q)=1.0 v(xdut.xcore.xr12.xb11.qb)=0
.ic v(xdut.xcore.xr12.xp0.q)=1.0 v(xdut.xcore.xr12.xp0.qb)=0 v(xdut.xcore.xr12.xp1.q)=1.0 v(xdut.xcore.xr12.xp1.qb)=0 v(xdut.xcore.xr12.xp2.q)=1.0 v(xdut.xcore.xr12.xp2.qb)=0 v(xdut.xcore.xr12.xp3.q)=1.0 v(xdut.xcore.xr12.xp3.qb)=0
.ic v(xdut.xcore.xr13.xb0.q)=0 v(xdut.xcore.xr13.xb0.qb)=1.0 v(xdut.xcore.xr13.xb1.q)=1.0 v(xdut.xcore.xr13.xb1.qb)=0 v(xdut.xcore.xr13.xb2.q)=1.0 v(xdut.xcore.xr13.xb2.qb)=0 v(xdut.xcore.xr13.xb3.q)=1.0 v(xdut.xcore.xr13.xb3.qb)=0
.ic v(xdut.xcore.xr13.xb4.q)=0 v(xdut.xcore.xr13.xb4.qb)=1.0 v(xdut.xcore.xr13.xb5.q)=0 v(xdut.xcore.xr13.xb5.qb)=1.0 v(xdut.xcore.xr13.xb6.q)=0 v(xdut.xcore.xr13.xb6.qb)=1.0 v(xdut.xcore.xr13.xb7.q)=0 v(xdut.xcore.xr13.xb7.qb)=1.0
.ic v(xdut.xcore.xr13.xb8.q)=1.0 v(xdut.xcore.xr13.xb8.qb)=0 v(xdut.xcore.xr13.xb9.q)=0 v(xdut.xcore.xr13.xb9.qb)=1.0 v(xdut.xcore.xr13.xb10.q)=1.0 v(xdut.xcore.xr13.xb10.qb)=0 v(xdut.xcore.xr13.xb11.q)=0 v(xdut.xcore.xr13.xb11.qb)=1.0
.ic v(xdut.xcore.xr13.xp0.q)=1.0 v(xdut.xcore.xr13.xp0.qb)=0 v(xdut.xcore.xr13.xp1.q)=0 v(xdut.xcore.xr13.xp1.qb)=1.0 v(xdut.xcore.xr13.xp2.q)=1.0 v(xdut.xcore.xr13.xp2.qb)=0 v(xdut.xcore.xr13.xp3.q)=0 v(xdut.xcore.xr13.xp3.qb)=1.0
.ic v(xdut.xcore.xr14.xb0.q)=0 v(xdut.xcore.xr14.xb0.qb)=1.0 v(xdut.xcore.xr14.xb1.q)=0 v(xdut.xcore.xr14.xb1.qb)=1.0 v(xdut.xcore.xr14.xb2.q)=0 v(xdut.xcore.xr14.xb2.qb)=1.0 v(xdut.xcore.xr14.xb3.q)=1.0 v(xdut.xcore.xr14.xb3.qb)=0
.ic v(xdut.xcore.xr14.xb4.q)=0 v(xdut.xcore.xr14.xb4.qb)=1.0 v(xdut.xcore.xr14.xb5.q)=0 v(xdut.xcore.xr14.xb5.qb)=1.0 v(xdut.xcore.xr14.xb6.q)=1.0 v(xdut.xcore.xr14.xb6.qb)=0 v(xdut.xcore.xr14.xb7.q)=0 v(xdut.xcore.xr14.xb7.qb)=1.0
.ic v(xdut.xcore.xr14.xb8.q)=0 v(xdut.xcore.xr14.xb8.qb)=1.0 v(xdut.xcore.xr14.xb9.q)=0 v(xdut.xcore.xr14.xb9.qb)=1.0 v(xdut.xcore.xr14.xb10.q)=1.0 v(xdut.xcore.xr14.xb10.qb)=0 v(xdut.xcore.xr14.xb11.q)=0 v(xdut.xcore.xr14.xb11.qb)=1.0
.ic v(xdut.xcore.xr14.xp0.q)=1.0 v(xdut.xcore.xr14.xp0.qb)=0 v(xdut.xcore.xr14.xp1.q)=1.0 v(xdut.xcore.xr14.xp1.qb)=0 v(xdut.xcore.xr14.xp2.q)=0 v(xdut.xcore.xr14.xp2.qb)=1.0 v(xdut.xcore.xr14.xp3.q)=0 v(xdut.xcore.xr14.xp3.qb)=1.0
.ic v(xdut.xcore.xr15.xb0.q)=0 v(xdut.xcore.xr15.xb0.qb)=1.0 v(xdut.xcore.xr15.xb1.q)=0 v(xdut.xcore.xr15.xb1.qb)=1.0 v(xdut.xcore.xr15.xb2.q)=0 v(xdut.xcore.xr15.xb2.qb)=1.0 v(xdut.xcore.xr15.xb3.q)=0 v(xdut.xcore.xr15.xb3.qb)=1.0
.ic v(xdut.xcore.xr15.xb4.q)=0 v(xdut.xcore.xr15.xb4.qb)=1.0 v(xdut.xcore.xr15.xb5.q)=0 v(xdut.xcore.xr15.xb5.qb)=1.0 v(xdut.xcore.xr15.xb6.q)=1.0 v(xdut.xcore.xr15.xb6.qb)=0 v(xdut.xcore.xr15.xb7.q)=1.0 v(xdut.xcore.xr15.xb7.qb)=0
.ic v(xdut.xcore.xr15.xb8.q)=1.0 v(xdut.xcore.xr15.xb8.qb)=0 v(xdut.xcore.xr15.xb9.q)=1.0 v(xdut.xcore.xr15.xb9.qb)=0 v(xdut.xcore.xr15.xb10.q)=1.0 v(xdut.xcore.xr15.xb10.qb)=0 v(xdut.xcore.xr15.xb11.q)=0 v(xdut.xcore.xr15.xb11.qb)=1.0
.ic v(xdut.xcore.xr15.xp0.q)=1.0 v(xdut.xcore.xr15.xp0.qb)=0 v(xdut.xcore.xr15.xp1.q)=0 v(xdut.xcore.xr15.xp1.qb)=1.0 v(xdut.xcore.xr15.xp2.q)=1.0 v(xdut.xcore.xr15.xp2.qb)=0 v(xdut.xcore.xr15.xp3.q)=0 v(xdut.xcore.xr15.xp3.qb)=1.0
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
