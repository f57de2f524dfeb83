* search pattern, seed 20261222: written by scripts/gen_cases.py (generated; do not edit, run make cases)
VCLK CLK 0 pulse(0 {vdd} 21.950n 0.1n 0.1n 9.9n 20n)
VWE WE 0 pwl(0.0000n 0 18.8000n 0 18.9000n {vdd} 358.8000n {vdd} 358.9000n 0 898.8000n 0 898.9000n {vdd} 918.8000n {vdd} 918.9000n 0 978.8000n 0 978.9000n {vdd} 998.8000n {vdd} 998.9000n 0 1038.8000n 0 1038.9000n {vdd} 1058.8000n {vdd} 1058.9000n 0)
VSE SE 0 pwl(0.0000n 0 358.8000n 0 358.9000n {vdd} 898.8000n {vdd} 898.9000n 0 938.8000n 0 938.9000n {vdd} 978.8000n {vdd} 978.9000n 0 998.8000n 0 998.9000n {vdd} 1038.8000n {vdd} 1038.9000n 0 1058.8000n 0 1058.9000n {vdd})
VVALID VALID 0 pwl(0.0000n 0 18.8000n 0 18.9000n {vdd} 218.8000n {vdd} 218.9000n 0 238.8000n 0 238.9000n {vdd} 318.8000n {vdd} 318.9000n 0 338.8000n 0 338.9000n {vdd} 1038.8000n {vdd} 1038.9000n 0 1058.8000n 0 1058.9000n {vdd})
VADDR0 ADDR0 0 pwl(0.0000n 0 18.8000n 0 18.9000n {vdd} 38.8000n {vdd} 38.9000n 0 58.8000n 0 58.9000n {vdd} 78.8000n {vdd} 78.9000n 0 98.8000n 0 98.9000n {vdd} 118.8000n {vdd} 118.9000n 0 138.8000n 0 138.9000n {vdd} 158.8000n {vdd} 158.9000n 0 178.8000n 0 178.9000n {vdd} 198.8000n {vdd} 198.9000n 0 218.8000n 0 218.9000n {vdd} 238.8000n {vdd} 238.9000n 0 258.8000n 0 258.9000n {vdd} 278.8000n {vdd} 278.9000n 0 298.8000n 0 298.9000n {vdd} 318.8000n {vdd} 318.9000n 0 338.8000n 0 338.9000n {vdd} 358.8000n {vdd} 358.9000n 0 898.8000n 0 898.9000n {vdd} 918.8000n {vdd} 918.9000n 0 978.8000n 0 978.9000n {vdd} 998.8000n {vdd} 998.9000n 0 1038.8000n 0 1038.9000n {vdd} 1058.8000n {vdd} 1058.9000n 0)
VADDR1 ADDR1 0 pwl(0.0000n 0 18.8000n 0 18.9000n {vdd} 38.8000n {vdd} 38.9000n 0 78.8000n 0 78.9000n {vdd} 118.8000n {vdd} 118.9000n 0 158.8000n 0 158.9000n {vdd} 198.8000n {vdd} 198.9000n 0 238.8000n 0 238.9000n {vdd} 278.8000n {vdd} 278.9000n 0 318.8000n 0 318.9000n {vdd} 358.8000n {vdd} 358.9000n 0 898.8000n 0 898.9000n {vdd} 918.8000n {vdd} 918.9000n 0 978.8000n 0 978.9000n {vdd} 998.8000n {vdd} 998.9000n 0 1038.8000n 0 1038.9000n {vdd} 1058.8000n {vdd} 1058.9000n 0)
VADDR2 ADDR2 0 pwl(0.0000n 0 18.8000n 0 18.9000n {vdd} 38.8000n {vdd} 38.9000n 0 118.8000n 0 118.9000n {vdd} 198.8000n {vdd} 198.9000n 0 278.8000n 0 278.9000n {vdd} 358.8000n {vdd} 358.9000n 0 898.8000n 0 898.9000n {vdd} 918.8000n {vdd} 918.9000n 0 978.8000n 0 978.9000n {vdd} 998.8000n {vdd} 998.9000n 0)
VADDR3 ADDR3 0 pwl(0.0000n 0 198.8000n 0 198.9000n {vdd} 358.8000n {vdd} 358.9000n 0)
VD0 D0 0 pwl(0.0000n 0 18.8000n 0 18.9000n {vdd} 38.8000n {vdd} 38.9000n 0 78.8000n 0 78.9000n {vdd} 158.8000n {vdd} 158.9000n 0 218.8000n 0 218.9000n {vdd} 318.8000n {vdd} 318.9000n 0 358.8000n 0 358.9000n {vdd} 458.8000n {vdd} 458.9000n 0 478.8000n 0 478.9000n {vdd} 558.8000n {vdd} 558.9000n 0 618.8000n 0 618.9000n {vdd} 638.8000n {vdd} 638.9000n 0 658.8000n 0 658.9000n {vdd} 678.8000n {vdd} 678.9000n 0 698.8000n 0 698.9000n {vdd} 718.8000n {vdd} 718.9000n 0 738.8000n 0 738.9000n {vdd} 778.8000n {vdd} 778.9000n 0 798.8000n 0 798.9000n {vdd} 878.8000n {vdd} 878.9000n 0 898.8000n 0 898.9000n {vdd} 918.8000n {vdd} 918.9000n 0 938.8000n 0 938.9000n {vdd} 978.8000n {vdd} 978.9000n 0 1018.8000n 0 1018.9000n {vdd})
VD1 D1 0 pwl(0.0000n 0 18.8000n 0 18.9000n {vdd} 118.8000n {vdd} 118.9000n 0 138.8000n 0 138.9000n {vdd} 178.8000n {vdd} 178.9000n 0 198.8000n 0 198.9000n {vdd} 218.8000n {vdd} 218.9000n 0 238.8000n 0 238.9000n {vdd} 278.8000n {vdd} 278.9000n 0 298.8000n 0 298.9000n {vdd} 318.8000n {vdd} 318.9000n 0 378.8000n 0 378.9000n {vdd} 478.8000n {vdd} 478.9000n 0 498.8000n 0 498.9000n {vdd} 538.8000n {vdd} 538.9000n 0 578.8000n 0 578.9000n {vdd} 598.8000n {vdd} 598.9000n 0 618.8000n 0 618.9000n {vdd} 778.8000n {vdd} 778.9000n 0 798.8000n 0 798.9000n {vdd} 818.8000n {vdd} 818.9000n 0 838.8000n 0 838.9000n {vdd} 858.8000n {vdd} 858.9000n 0 878.8000n 0 878.9000n {vdd} 918.8000n {vdd} 918.9000n 0 938.8000n 0 938.9000n {vdd} 958.8000n {vdd} 958.9000n 0 1018.8000n 0 1018.9000n {vdd})
VD2 D2 0 pwl(0.0000n 0 18.8000n 0 18.9000n {vdd} 178.8000n {vdd} 178.9000n 0 198.8000n 0 198.9000n {vdd} 238.8000n {vdd} 238.9000n 0 258.8000n 0 258.9000n {vdd} 298.8000n {vdd} 298.9000n 0 318.8000n 0 318.9000n {vdd} 358.8000n {vdd} 358.9000n 0 398.8000n 0 398.9000n {vdd} 498.8000n {vdd} 498.9000n 0 538.8000n 0 538.9000n {vdd} 598.8000n {vdd} 598.9000n 0 618.8000n 0 618.9000n {vdd} 698.8000n {vdd} 698.9000n 0 718.8000n 0 718.9000n {vdd} 778.8000n {vdd} 778.9000n 0 798.8000n 0 798.9000n {vdd} 818.8000n {vdd} 818.9000n 0 858.8000n 0 858.9000n {vdd} 918.8000n {vdd} 918.9000n 0 938.8000n 0 938.9000n {vdd} 978.8000n {vdd} 978.9000n 0 1018.8000n 0 1018.9000n {vdd})
VD3 D3 0 pwl(0.0000n 0 18.8000n 0 18.9000n {vdd} 78.8000n {vdd} 78.9000n 0 98.8000n 0 98.9000n {vdd} 138.8000n {vdd} 138.9000n 0 158.8000n 0 158.9000n {vdd} 178.8000n {vdd} 178.9000n 0 278.8000n 0 278.9000n {vdd} 298.8000n {vdd} 298.9000n 0 318.8000n 0 318.9000n {vdd} 358.8000n {vdd} 358.9000n 0 398.8000n 0 398.9000n {vdd} 418.8000n {vdd} 418.9000n 0 438.8000n 0 438.9000n {vdd} 458.8000n {vdd} 458.9000n 0 478.8000n 0 478.9000n {vdd} 498.8000n {vdd} 498.9000n 0 538.8000n 0 538.9000n {vdd} 598.8000n {vdd} 598.9000n 0 638.8000n 0 638.9000n {vdd} 658.8000n {vdd} 658.9000n 0 678.8000n 0 678.9000n {vdd} 778.8000n {vdd} 778.9000n 0 798.8000n 0 798.9000n {vdd} 858.8000n {vdd} 858.9000n 0 878.8000n 0 878.9000n {vdd} 918.8000n {vdd} 918.9000n 0 938.8000n 0 938.9000n {vdd} 958.8000n {vdd} 958.9000n 0 1018.8000n 0 1018.9000n {vdd} 1078.8000n {vdd} 1078.9000n 0)
VD4 D4 0 pwl(0.0000n 0 18.8000n 0 18.9000n {vdd} 38.8000n {vdd} 38.9000n 0 118.8000n 0 118.9000n {vdd} 138.8000n {vdd} 138.9000n 0 218.8000n 0 218.9000n {vdd} 238.8000n {vdd} 238.9000n 0 258.8000n 0 258.9000n {vdd} 298.8000n {vdd} 298.9000n 0 318.8000n 0 318.9000n {vdd} 358.8000n {vdd} 358.9000n 0 398.8000n 0 398.9000n {vdd} 418.8000n {vdd} 418.9000n 0 478.8000n 0 478.9000n {vdd} 498.8000n {vdd} 498.9000n 0 538.8000n 0 538.9000n {vdd} 578.8000n {vdd} 578.9000n 0 618.8000n 0 618.9000n {vdd} 638.8000n {vdd} 638.9000n 0 738.8000n 0 738.9000n {vdd} 778.8000n {vdd} 778.9000n 0 798.8000n 0 798.9000n {vdd} 878.8000n {vdd} 878.9000n 0 898.8000n 0 898.9000n {vdd} 918.8000n {vdd} 918.9000n 0 938.8000n 0 938.9000n {vdd} 978.8000n {vdd} 978.9000n 0)
VD5 D5 0 pwl(0.0000n 0 18.8000n 0 18.9000n {vdd} 38.8000n {vdd} 38.9000n 0 218.8000n 0 218.9000n {vdd} 278.8000n {vdd} 278.9000n 0 298.8000n 0 298.9000n {vdd} 358.8000n {vdd} 358.9000n 0 398.8000n 0 398.9000n {vdd} 418.8000n {vdd} 418.9000n 0 498.8000n 0 498.9000n {vdd} 538.8000n {vdd} 538.9000n 0 558.8000n 0 558.9000n {vdd} 578.8000n {vdd} 578.9000n 0 618.8000n 0 618.9000n {vdd} 638.8000n {vdd} 638.9000n 0 678.8000n 0 678.9000n {vdd} 698.8000n {vdd} 698.9000n 0 798.8000n 0 798.9000n {vdd} 818.8000n {vdd} 818.9000n 0 838.8000n 0 838.9000n {vdd} 878.8000n {vdd} 878.9000n 0 898.8000n 0 898.9000n {vdd} 918.8000n {vdd} 918.9000n 0 938.8000n 0 938.9000n {vdd} 958.8000n {vdd} 958.9000n 0)
VD6 D6 0 pwl(0.0000n 0 18.8000n 0 18.9000n {vdd} 98.8000n {vdd} 98.9000n 0 118.8000n 0 118.9000n {vdd} 138.8000n {vdd} 138.9000n 0 198.8000n 0 198.9000n {vdd} 258.8000n {vdd} 258.9000n 0 278.8000n 0 278.9000n {vdd} 318.8000n {vdd} 318.9000n 0 338.8000n 0 338.9000n {vdd} 358.8000n {vdd} 358.9000n 0 398.8000n 0 398.9000n {vdd} 418.8000n {vdd} 418.9000n 0 458.8000n 0 458.9000n {vdd} 598.8000n {vdd} 598.9000n 0 658.8000n 0 658.9000n {vdd} 778.8000n {vdd} 778.9000n 0 798.8000n 0 798.9000n {vdd} 918.8000n {vdd} 918.9000n 0 938.8000n 0 938.9000n {vdd} 978.8000n {vdd} 978.9000n 0)
VD7 D7 0 pwl(0.0000n 0 18.8000n 0 18.9000n {vdd} 78.8000n {vdd} 78.9000n 0 118.8000n 0 118.9000n {vdd} 138.8000n {vdd} 138.9000n 0 238.8000n 0 238.9000n {vdd} 258.8000n {vdd} 258.9000n 0 318.8000n 0 318.9000n {vdd} 358.8000n {vdd} 358.9000n 0 398.8000n 0 398.9000n {vdd} 418.8000n {vdd} 418.9000n 0 518.8000n 0 518.9000n {vdd} 598.8000n {vdd} 598.9000n 0 698.8000n 0 698.9000n {vdd} 718.8000n {vdd} 718.9000n 0 738.8000n 0 738.9000n {vdd} 778.8000n {vdd} 778.9000n 0 798.8000n 0 798.9000n {vdd} 818.8000n {vdd} 818.9000n 0 838.8000n 0 838.9000n {vdd} 858.8000n {vdd} 858.9000n 0 878.8000n 0 878.9000n {vdd} 918.8000n {vdd} 918.9000n 0 938.8000n 0 938.9000n {vdd} 958.8000n {vdd} 958.9000n 0)
VD8 D8 0 pwl(0.0000n 0 18.8000n 0 18.9000n {vdd} 98.8000n {vdd} 98.9000n 0 158.8000n 0 158.9000n {vdd} 178.8000n {vdd} 178.9000n 0 198.8000n 0 198.9000n {vdd} 238.8000n {vdd} 238.9000n 0 258.8000n 0 258.9000n {vdd} 338.8000n {vdd} 338.9000n 0 458.8000n 0 458.9000n {vdd} 518.8000n {vdd} 518.9000n 0 578.8000n 0 578.9000n {vdd} 598.8000n {vdd} 598.9000n 0 618.8000n 0 618.9000n {vdd} 778.8000n {vdd} 778.9000n 0 798.8000n 0 798.9000n {vdd} 918.8000n {vdd} 918.9000n 0 938.8000n 0 938.9000n {vdd} 978.8000n {vdd} 978.9000n 0)
VD9 D9 0 pwl(0.0000n 0 18.8000n 0 18.9000n {vdd} 98.8000n {vdd} 98.9000n 0 158.8000n 0 158.9000n {vdd} 178.8000n {vdd} 178.9000n 0 238.8000n 0 238.9000n {vdd} 258.8000n {vdd} 258.9000n 0 278.8000n 0 278.9000n {vdd} 318.8000n {vdd} 318.9000n 0 338.8000n 0 338.9000n {vdd} 358.8000n {vdd} 358.9000n 0 478.8000n 0 478.9000n {vdd} 538.8000n {vdd} 538.9000n 0 558.8000n 0 558.9000n {vdd} 598.8000n {vdd} 598.9000n 0 638.8000n 0 638.9000n {vdd} 778.8000n {vdd} 778.9000n 0 798.8000n 0 798.9000n {vdd} 818.8000n {vdd} 818.9000n 0 838.8000n 0 838.9000n {vdd} 858.8000n {vdd} 858.9000n 0 878.8000n 0 878.9000n {vdd} 918.8000n {vdd} 918.9000n 0 938.8000n 0 938.9000n {vdd} 958.8000n {vdd} 958.9000n 0)
VD10 D10 0 pwl(0.0000n 0 18.8000n 0 18.9000n {vdd} 98.8000n {vdd} 98.9000n 0 118.8000n 0 118.9000n {vdd} 138.8000n {vdd} 138.9000n 0 198.8000n 0 198.9000n {vdd} 218.8000n {vdd} 218.9000n 0 258.8000n 0 258.9000n {vdd} 338.8000n {vdd} 338.9000n 0 458.8000n 0 458.9000n {vdd} 518.8000n {vdd} 518.9000n 0 538.8000n 0 538.9000n {vdd} 558.8000n {vdd} 558.9000n 0 578.8000n 0 578.9000n {vdd} 598.8000n {vdd} 598.9000n 0 618.8000n 0 618.9000n {vdd} 638.8000n {vdd} 638.9000n 0 658.8000n 0 658.9000n {vdd} 778.8000n {vdd} 778.9000n 0 798.8000n 0 798.9000n {vdd} 818.8000n {vdd} 818.9000n 0 878.8000n 0 878.9000n {vdd} 918.8000n {vdd} 918.9000n 0 938.8000n 0 938.9000n {vdd} 978.8000n {vdd} 978.9000n 0)
VD11 D11 0 pwl(0.0000n 0 18.8000n 0 18.9000n {vdd} 98.8000n {vdd} 98.9000n 0 238.8000n 0 238.9000n {vdd} 258.8000n {vdd} 258.9000n 0 278.8000n 0 278.9000n {vdd} 298.8000n {vdd} 298.9000n 0 318.8000n 0 318.9000n {vdd} 338.8000n {vdd} 338.9000n 0 478.8000n 0 478.9000n {vdd} 498.8000n {vdd} 498.9000n 0 518.8000n 0 518.9000n {vdd} 538.8000n {vdd} 538.9000n 0 578.8000n 0 578.9000n {vdd} 598.8000n {vdd} 598.9000n 0 658.8000n 0 658.9000n {vdd} 778.8000n {vdd} 778.9000n 0 798.8000n 0 798.9000n {vdd} 858.8000n {vdd} 858.9000n 0 878.8000n 0 878.9000n {vdd} 918.8000n {vdd} 918.9000n 0 938.8000n 0 938.9000n {vdd} 958.8000n {vdd} 958.9000n 0)
VSLEEP SLEEP 0 pwl(0.0000n {vdd} 2.0000n {vdd} 2.1000n 0)
VTEST TEST 0 0
* starting contents (design review D15): each word the complement of its first write, code XOR 1111
.ic v(xdut.xcore.xr0.xb0.q)=1.0 v(xdut.xcore.xr0.xb0.qb)=0 v(xdut.xcore.xr0.xb1.q)=0 v(xdut.xcore.xr0.xb1.qb)=1.0 v(xdut.xcore.xr0.xb2.q)=0 v(xdut.xcore.xr0.xb2.qb)=1.0 v(xdut.xcore.xr0.xb3.q)=0 v(xdut.xcore.xr0.xb3.qb)=1.0
.ic v(xdut.xcore.xr0.xb4.q)=1.0 v(xdut.xcore.xr0.xb4.qb)=0 v(xdut.xcore.xr0.xb5.q)=1.0 v(xdut.xcore.xr0.xb5.qb)=0 v(xdut.xcore.xr0.xb6.q)=0 v(xdut.xcore.xr0.xb6.qb)=1.0 v(xdut.xcore.xr0.xb7.q)=0 v(xdut.xcore.xr0.xb7.qb)=1.0
.ic v(xdut.xcore.xr0.xb8.q)=0 v(xdut.xcore.xr0.xb8.qb)=1.0 v(xdut.xcore.xr0.xb9.q)=0 v(xdut.xcore.xr0.xb9.qb)=1.0 v(xdut.xcore.xr0.xb10.q)=0 v(xdut.xcore.xr0.xb10.qb)=1.0 v(xdut.xcore.xr0.xb11.q)=0 v(xdut.xcore.xr0.xb11.qb)=1.0
.ic v(xdut.xcore.xr0.xp0.q)=0 v(xdut.xcore.xr0.xp0.qb)=1.0 v(xdut.xcore.xr0.xp1.q)=1.0 v(xdut.xcore.xr0.xp1.qb)=0 v(xdut.xcore.xr0.xp2.q)=1.0 v(xdut.xcore.xr0.xp2.qb)=0 v(xdut.xcore.xr0.xp3.q)=0 v(xdut.xcore.xr0.xp3.qb)=1.0
.ic v(xdut.xcore.xr1.xb0.q)=1.0 v(xdut.xcore.xr1.xb0.qb)=0 v(xdut.xcore.xr1.xb1.q)=0 v(xdut.xcore.xr1.xb1.qb)=1.0 v(xdut.xcore.xr1.xb2.q)=0 v(xdut.xcore.xr1.xb2.qb)=1.0 v(xdut.xcore.xr1.xb3.q)=0 v(xdut.xcore.xr1.xb3.qb)=1.0
.ic v(xdut.xcore.xr1.xb4.q)=1.0 v(xdut.xcore.xr1.xb4.qb)=0 v(xdut.xcore.xr1.xb5.q)=1.0 v(xdut.xcore.xr1.xb5.qb)=0 v(xdut.xcore.xr1.xb6.q)=0 v(xdut.xcore.xr1.xb6.qb)=1.0 v(xdut.xcore.xr1.xb7.q)=0 v(xdut.xcore.xr1.xb7.qb)=1.0
.ic v(xdut.xcore.xr1.xb8.q)=0 v(xdut.xcore.xr1.xb8.qb)=1.0 v(xdut.xcore.xr1.xb9.q)=0 v(xdut.xcore.xr1.xb9.qb)=1.0 v(xdut.xcore.xr1.xb10.q)=0 v(xdut.xcore.xr1.xb10.qb)=1.0 v(xdut.xcore.xr1.xb11.q)=0 v(xdut.xcore.xr1.xb11.qb)=1.0
.ic v(xdut.xcore.xr1.xp0.q)=0 v(xdut.xcore.xr1.xp0.qb)=1.0 v(xdut.xcore.xr1.xp1.q)=1.0 v(xdut.xcore.xr1.xp1.qb)=0 v(xdut.xcore.xr1.xp2.q)=1.0 v(xdut.xcore.xr1.xp2.qb)=0 v(xdut.xcore.xr1.xp3.q)=0 v(xdut.xcore.xr1.xp3.qb)=1.0
.ic v(xdut.xcore.xr2.xb0.q)=0 v(xdut.xcore.xr2.xb0.qb)=1.0 v(xdut.xcore.xr2.xb1.q)=0 v(xdut.xcore.xr2.xb1.qb)=1.0 v(xdut.xcore.xr2.xb2.q)=0 v(xdut.xcore.xr2.xb2.qb)=1.0 v(xdut.xcore.xr2.xb3.q)=1.0 v(xdut.xcore.xr2.xb3.qb)=0
.ic v(xdut.xcore.xr2.xb4.q)=1.0 v(xdut.xcore.xr2.xb4.qb)=0 v(xdut.xcore.xr2.xb5.q)=1.0 v(xdut.xcore.xr2.xb5.qb)=0 v(xdut.xcore.xr2.xb6.q)=0 v(xdut.xcore.xr2.xb6.qb)=1.0 v(xdut.xcore.xr2.xb7.q)=1.0 v(xdut.xcore.xr2.xb7.qb)=0
.ic v(xdut.xcore.xr2.xb8.q)=0 v(xdut.xcore.xr2.xb8.qb)=1.0 v(xdut.xcore.xr2.xb9.q)=0 v(xdut.xcore.xr2.xb9.qb)=1.0 v(xdut.xcore.xr2.xb10.q)=0 v(xdut.xcore.xr2.xb10.qb)=1.0 v(xdut.xcore.xr2.xb11.q)=0 v(xdut.xcore.xr2.xb11.qb)=1.0
.ic v(xdut.xcore.xr2.xp0.q)=1.0 v(xdut.xcore.xr2.xp0.qb)=0 v(xdut.xcore.xr2.xp1.q)=1.0 v(xdut.xcore.xr2.xp1.qb)=0 v(xdut.xcore.xr2.xp2.q)=1.0 v(xdut.xcore.xr2.xp2.qb)=0 v(xdut.xcore.xr2.xp3.q)=0 v(xdut.xcore.xr2.xp3.qb)=1.0
.ic v(xdut.xcore.xr3.xb0.q)=0 v(xdut.xcore.xr3.xb0.qb)=1.0 v(xdut.xcore.xr3.xb1.q)=0 v(xdut.xcore.xr3.xb1.qb)=1.0 v(xdut.xcore.xr3.xb2.q)=0 v(xdut.xcore.xr3.xb2.qb)=1.0 v(xdut.xcore.xr3.xb3.q)=0 v(xdut.xcore.xr3.xb3.qb)=1.0
.ic v(xdut.xcore.xr3.xb4.q)=1.0 v(xdut.xcore.xr3.xb4.qb)=0 v(xdut.xcore.xr3.xb5.q)=1.0 v(xdut.xcore.xr3.xb5.qb)=0 v(xdut.xcore.xr3.xb6.q)=1.0 v(xdut.xcore.xr3.xb6.qb)=0 v(xdut.xcore.xr3.xb7.q)=1.0 v(xdut.xcore.xr3.xb7.qb)=0
.ic v(xdut.xcore.xr3.xb8.q)=1.0 v(xdut.xcore.xr3.xb8.qb)=0 v(xdut.xcore.xr3.xb9.q)=1.0 v(xdut.xcore.xr3.xb9.qb)=0 v(xdut.xcore.xr3.xb10.q)=1.0 v(xdut.xcore.xr3.xb10.qb)=0 v(xdut.xcore.xr3.xb11.q)=1.0 v(xdut.xcore.xr3.xb11.qb)=0
.ic v(xdut.xcore.xr3.xp0.q)=1.0 v(xdut.xcore.xr3.xp0.qb)=0 v(xdut.xcore.xr3.xp1.q)=1.0 v(xdut.xcore.xr3.xp1.qb)=0 v(xdut.xcore.xr3.xp2.q)=0 v(xdut.xcore.xr3.xp2.qb)=1.0 v(xdut.xcore.xr3.xp3.q)=1.0 v(xdut.xcore.xr3.xp3.qb)=0
.ic v(xdut.xcore.xr4.xb0.q)=0 v(xdut.xcore.xr4.xb0.qb)=1.0 v(xdut.xcore.xr4.xb1.q)=1.0 v(xdut.xcore.xr4.xb1.qb)=0 v(xdut.xcore.xr4.xb2.q)=0 v(xdut.xcore.xr4.xb2.qb)=1.0 v(xdut.xcore.xr4.xb3.q)=0 v(xdut.xcore.xr4.xb3.qb)=1.0
.ic v(xdut.xcore.xr4.xb4.q)=0 v(xdut.xcore.xr4.xb4.qb)=1.0 v(xdut.xcore.xr4.xb5.q)=1.0 v(xdut.xcore.xr4.xb5.qb)=0 v(xdut.xcore.xr4.xb6.q)=0 v(xdut.xcore.xr4.xb6.qb)=1.0 v(xdut.xcore.xr4.xb7.q)=0 v(xdut.xcore.xr4.xb7.qb)=1.0
.ic v(xdut.xcore.xr4.xb8.q)=1.0 v(xdut.xcore.xr4.xb8.qb)=0 v(xdut.xcore.xr4.xb9.q)=1.0 v(xdut.xcore.xr4.xb9.qb)=0 v(xdut.xcore.xr4.xb10.q)=0 v(xdut.xcore.xr4.xb10.qb)=1.0 v(xdut.xcore.xr4.xb11.q)=1.0 v(xdut.xcore.xr4.xb11.qb)=0
.ic v(xdut.xcore.xr4.xp0.q)=0 v(xdut.xcore.xr4.xp0.qb)=1.0 v(xdut.xcore.xr4.xp1.q)=0 v(xdut.xcore.xr4.xp1.qb)=1.0 v(xdut.xcore.xr4.xp2.q)=0 v(xdut.xcore.xr4.xp2.qb)=1.0 v(xdut.xcore.xr4.xp3.q)=1.0 v(xdut.xcore.xr4.xp3.qb)=0
.ic v(xdut.xcore.xr5.xb0.q)=0 v(xdut.xcore.xr5.xb0.qb)=1.0 v(xdut.xcore.xr5.xb1.q)=0 v(xdut.xcore.xr5.xb1.qb)=1.0 v(xdut.xcore.xr5.xb2.q)=0 v(xdut.xcore.xr5.xb2.qb)=1.0 v(xdut.xcore.xr5.xb3.q)=1.0 v(xdut.xcore.xr5.xb3.qb)=0
.ic v(xdut.xcore.xr5.xb4.q)=1.0 v(xdut.xcore.xr5.xb4.qb)=0 v(xdut.xcore.xr5.xb5.q)=1.0 v(xdut.xcore.xr5.xb5.qb)=0 v(xdut.xcore.xr5.xb6.q)=1.0 v(xdut.xcore.xr5.xb6.qb)=0 v(xdut.xcore.xr5.xb7.q)=1.0 v(xdut.xcore.xr5.xb7.qb)=0
.ic v(xdut.xcore.xr5.xb8.q)=1.0 v(xdut.xcore.xr5.xb8.qb)=0 v(xdut.xcore.xr5.xb9.q)=1.0 v(xdut.xcore.xr5.xb9.qb)=0 v(xdut.xcore.xr5.xb10.q)=1.0 v(xdut.xcore.xr5.xb10.qb)=0 v(xdut.xcore.xr5.xb11.q)=1.0 v(xdut.xcore.xr5.xb11.qb)=0
.ic v(xdut.xcore.xr5.xp0.q)=0 v(xdut.xcore.xr5.xp0.qb)=1.0 v(xdut.xcore.xr5.xp1.q)=0 v(xdut.xcore.xr5.xp1.qb)=1.0 v(xdut.xcore.xr5.xp2.q)=1.0 v(xdut.xcore.xr5.xp2.qb)=0 v(xdut.xcore.xr5.xp3.q)=1.0 v(xdut.xcore.xr5.xp3.qb)=0
.ic v(xdut.xcore.xr6.xb0.q)=1.0 v(xdut.xcore.xr6.xb0.qb)=0 v(xdut.xcore.xr6.xb1.q)=0 v(xdut.xcore.xr6.xb1.qb)=1.0 v(xdut.xcore.xr6.xb2.q)=0 v(xdut.xcore.xr6.xb2.qb)=1.0 v(xdut.xcore.xr6.xb3.q)=0 v(xdut.xcore.xr6.xb3.qb)=1.0
.ic v(xdut.xcore.xr6.xb4.q)=1.0 v(xdut.xcore.xr6.xb4.qb)=0 v(xdut.xcore.xr6.xb5.q)=1.0 v(xdut.xcore.xr6.xb5.qb)=0 v(xdut.xcore.xr6.xb6.q)=1.0 v(xdut.xcore.xr6.xb6.qb)=0 v(xdut.xcore.xr6.xb7.q)=1.0 v(xdut.xcore.xr6.xb7.qb)=0
.ic v(xdut.xcore.xr6.xb8.q)=0 v(xdut.xcore.xr6.xb8.qb)=1.0 v(xdut.xcore.xr6.xb9.q)=0 v(xdut.xcore.xr6.xb9.qb)=1.0 v(xdut.xcore.xr6.xb10.q)=1.0 v(xdut.xcore.xr6.xb10.qb)=0 v(xdut.xcore.xr6.xb11.q)=1.0 v(xdut.xcore.xr6.xb11.qb)=0
.ic v(xdut.xcore.xr6.xp0.q)=0 v(xdut.xcore.xr6.xp0.qb)=1.0 v(xdut.xcore.xr6.xp1.q)=1.0 v(xdut.xcore.xr6.xp1.qb)=0 v(xdut.xcore.xr6.xp2.q)=0 v(xdut.xcore.xr6.xp2.qb)=1.0 v(xdut.xcore.xr6.xp3.q)=1.0 v(xdut.xcore.xr6.xp3.qb)=0
.ic v(xdut.xcore.xr7.xb0.q)=0 v(xdut.xcore.xr7.xb0.qb)=1.0 v(xdut.xcore.xr7.xb1.q)=0 v(xdut.xcore.xr7.xb1.qb)=1.0 v(xdut.xcore.xr7.xb2.q)=0 v(xdut.xcore.xr7.xb2.qb)=1.0 v(xdut.xcore.xr7.xb3.q)=0 v(xdut.xcore.xr7.xb3.qb)=1.0
.ic v(xdut.xcore.xr7.xb4.q)=0 v(xdut.xcore.xr7.xb4.qb)=1.0 v(xdut.xcore.xr7.xb5.q)=0 v(xdut.xcore.xr7.xb5.qb)=1.0 v(xdut.xcore.xr7.xb6.q)=0 v(xdut.xcore.xr7.xb6.qb)=1.0 v(xdut.xcore.xr7.xb7.q)=0 v(xdut.xcore.xr7.xb7.qb)=1.0
.ic v(xdut.xcore.xr7.xb8.q)=0 v(xdut.xcore.xr7.xb8.qb)=1.0 v(xdut.xcore.xr7.xb9.q)=0 v(xdut.xcore.xr7.xb9.qb)=1.0 v(xdut.xcore.xr7.xb10.q)=0 v(xdut.xcore.xr7.xb10.qb)=1.0 v(xdut.xcore.xr7.xb11.q)=0 v(xdut.xcore.xr7.xb11.qb)=1.0
.ic v(xdut.xcore.xr7.xp0.q)=1.0 v(xdut.xcore.xr7.xp0.qb)=0 v(xdut.xcore.xr7.xp1.q)=1.0 v(xdut.xcore.xr7.xp1.qb)=0 v(xdut.xcore.xr7.xp2.q)=0 v(xdut.xcore.xr7.xp2.qb)=1.0 v(xdut.xcore.xr7.xp3.q)=0 v(xdut.xcore.xr7.xp3.qb)=1.0
.ic v(xdut.xcore.xr8.xb0.q)=1.0 v(xdut.xcore.xr8.xb0.qb)=0 v(xdut.xcore.xr8.xb1.q)=0 v(xdut.xcore.xr8.xb1.qb)=1.0 v(xdut.xcore.xr8.xb2.q)=0 v(xdut.xcore.xr8.xb2.qb)=1.0 v(xdut.xcore.xr8.xb3.q)=1.0 v(xdut.xcore.xr8.xb3.qb)=0
.ic v(xdut.xcore.xr8.xb4.q)=1.0 v(xdut.xcore.xr8.xb4.qb)=0 v(xdut.xcore.xr8.xb5.q)=1.0 v(xdut.xcore.xr8.xb5.qb)=0 v(xdut.xcore.xr8.xb6.q)=0 v(xdut.xcore.xr8.xb6.qb)=1.0 v(xdut.xcore.xr8.xb7.q)=1.0 v(xdut.xcore.xr8.xb7.qb)=0
.ic v(xdut.xcore.xr8.xb8.q)=0 v(xdut.xcore.xr8.xb8.qb)=1.0 v(xdut.xcore.xr8.xb9.q)=1.0 v(xdut.xcore.xr8.xb9.qb)=0 v(xdut.xcore.xr8.xb10.q)=0 v(xdut.xcore.xr8.xb10.qb)=1.0 v(xdut.xcore.xr8.xb11.q)=1.0 v(xdut.xcore.xr8.xb11.qb)=0
.ic v(xdut.xcore.xr8.xp0.q)=0 v(xdut.xcore.xr8.xp0.qb)=1.0 v(xdut.xcore.xr8.xp1.q)=1.0 v(xdut.xcore.xr8.xp1.qb)=0 v(xdut.xcore.xr8.xp2.q)=0 v(xdut.xcore.xr8.xp2.qb)=1.0 v(xdut.xcore.xr8.xp3.q)=1.0 v(xdut.xcore.xr8.xp3.qb)=0
.ic v(xdut.xcore.xr9.xb0.q)=0 v(xdut.xcore.xr9.xb0.qb)=1.0 v(xdut.xcore.xr9.xb1.q)=1.0 v(xdut.xcore.xr9.xb1.qb)=0 v(xdut.xcore.xr9.xb2.q)=0 v(xdut.xcore.xr9.xb2.qb)=1.0 v(xdut.xcore.xr9.xb3.q)=1.0 v(xdut.xcore.xr9.xb3.qb)=0
.ic v(xdut.xcore.xr9.xb4.q)=0 v(xdut.xcore.xr9.xb4.qb)=1.0 v(xdut.xcore.xr9.xb5.q)=0 v(xdut.xcore.xr9.xb5.qb)=1.0 v(xdut.xcore.xr9.xb6.q)=0 v(xdut.xcore.xr9.xb6.qb)=1.0 v(xdut.xcore.xr9.xb7.q)=1.0 v(xdut.xcore.xr9.xb7.qb)=0
.ic v(xdut.xcore.xr9.xb8.q)=0 v(xdut.xcore.xr9.xb8.qb)=1.0 v(xdut.xcore.xr9.xb9.q)=1.0 v(xdut.xcore.xr9.xb9.qb)=0 v(xdut.xcore.xr9.xb10.q)=1.0 v(xdut.xcore.xr9.xb10.qb)=0 v(xdut.xcore.xr9.xb11.q)=1.0 v(xdut.xcore.xr9.xb11.qb)=0
.ic v(xdut.xcore.xr9.xp0.q)=0 v(xdut.xcore.xr9.xp0.qb)=1.0 v(xdut.xcore.xr9.xp1.q)=0 v(xdut.xcore.xr9.xp1.qb)=1.0 v(xdut.xcore.xr9.xp2.q)=0 v(xdut.xcore.xr9.xp2.qb)=1.0 v(xdut.xcore.xr9.xp3.q)=0 v(xdut.xcore.xr9.xp3.qb)=1.0
.ic v(xdut.xcore.xr10.xb0.q)=0 v(xdut.xcore.xr10.xb0.qb)=1.0 v(xdut.xcore.xr10.xb1.q)=0 v(xdut.xcore.xr10.xb1.qb)=1.0 v(xdut.xcore.xr10.xb2.q)=1.0 v(xdut.xcore.xr10.xb2.qb)=0 v(xdut.xcore.xr10.xb3.q)=1.0 v(xdut.xcore.xr10.xb3.qb)=0
.ic v(xdut.xcore.xr10.xb4.q)=1.0 v(xdut.xcore.xr10.xb4.qb)=0 v(xdut.xcore.xr10.xb5.q)=0 v(xdut.xcore.xr10.xb5.qb)=1.0 v(xdut.xcore.xr10.xb6.q)=0 v(xdut.xcore.xr10.xb6.qb)=1.0 v(xdut.xcore.xr10.xb7.q)=0 v(xdut.xcore.xr10.xb7.qb)=1.0
.ic v(xdut.xcore.xr10.xb8.q)=1.0 v(xdut.xcore.xr10.xb8.qb)=0 v(xdut.xcore.xr10.xb9.q)=0 v(xdut.xcore.xr10.xb9.qb)=1.0 v(xdut.xcore.xr10.xb10.q)=1.0 v(xdut.xcore.xr10.xb10.qb)=0 v(xdut.xcore.xr10.xb11.q)=0 v(xdut.xcore.xr10.xb11.qb)=1.0
.ic v(xdut.xcore.xr10.xp0.q)=0 v(xdut.xcore.xr10.xp0.qb)=1.0 v(xdut.xcore.xr10.xp1.q)=0 v(xdut.xcore.xr10.xp1.qb)=1.0 v(xdut.xcore.xr10.xp2.q)=0 v(xdut.xcore.xr10.xp2.qb)=1.0 v(xdut.xcore.xr10.xp3.q)=1.0 v(xdut.xcore.xr10.xp3.qb)=0
.ic v(xdut.xcore.xr11.xb0.q)=0 v(xdut.xcore.xr11.xb0.qb)=1.0 v(xdut.xcore.xr11.xb1.q)=0 v(xdut.xcore.xr11.xb1.qb)=1.0 v(xdut.xcore.xr11.xb2.q)=0 v(xdut.xcore.xr11.xb2.qb)=1.0 v(xdut.xcore.xr11.xb3.q)=1.0 v(xdut.xcore.xr11.xb3.qb)=0
.ic v(xdut.xcore.xr11.xb4.q)=0 v(xdut.xcore.xr11.xb4.qb)=1.0 v(xdut.xcore.xr11.xb5.q)=0 v(xdut.xcore.xr11.xb5.qb)=1.0 v(xdut.xcore.xr11.xb6.q)=1.0 v(xdut.xcore.xr11.xb6.qb)=0 v(xdut.xcore.xr11.xb7.q)=1.0 v(xdut.xcore.xr11.xb7.qb)=0
.ic v(xdut.xcore.xr11.xb8.q)=0 v(xdut.xcore.xr11.xb8.qb)=1.0 v(xdut.xcore.xr11.xb9.q)=1.0 v(xdut.xcore.xr11.xb9.qb)=0 v(xdut.xcore.xr11.xb10.q)=0 v(xdut.xcore.xr11.xb10.qb)=1.0 v(xdut.xcore.xr11.xb11.q)=1.0 v(xdut.xcore.xr11.xb11.qb)=0
.ic v(xdut.xcore.xr11.xp0.q)=0 v(xdut.xcore.xr11.xp0.qb)=1.0 v(xdut.xcore.xr11.xp1.q)=0 v(xdut.xcore.xr11.xp1.qb)=1.0 v(xdut.xcore.xr11.xp2.q)=0 v(xdut.xcore.xr11.xp2.qb)=1.0 v(xdut.xcore.xr11.xp3.q)=1.0 v(xdut.xcore.xr11.xp3.qb)=0
.ic v(xdut.xcore.xr12.xb0.q)=0 v(xdut.xcore.xr12.xb0.qb)=1.0 v(xdut.xcore.xr12.xb1.q)=1.0 v(xdut.xcore.xr12.xb1.qb)=0 v(xdut.xcore.xr12.xb2.q)=0 v(xdut.xcore.xr12.xb2.qb)=1.0 v(xdut.xcore.xr12.xb3.q)=0 v(xdut.xcore.xr12.xb3.qb)=1.0
.ic v(xdut.xcore.xr12.xb4.q)=0 v(xdut.xcore.xr12.xb4.qb)=1.0 v(xdut.xcore.xr12.xb5.q)=1.0 v(xdut.xcore.xr12.xb5.qb)=0 v(xdut.xcore.xr12.xb6.q)=0 v(xdut.xcore.xr12.xb6.qb)=1.0 v(xdut.xcore.xr12.xb7.q)=1.0 v(xdut.xcore.xr12.xb7.qb)=0
.ic v(xdut.xcore.xr12.xb8.q)=0 v(xdut.xcore.xr12.xb8.qb)=1.0 v(xdut.xcore.xr12.xb9.q)=0 v(xdut.xcore.xr12.xb9.qb)=1.0 v(xdut.xcore.xr12.xb10.q)=0 v(xdut.xcore.xr12.xb10.qb)=1.0 v(xdut.xcore.xr12.xb11.q)=0 v(xdut.xcore.xr12.xb11.qb)=1.0
.ic v(xdut.xcore.xr12.xp0.q)=0 v(xdut.xcore.xr12.xp0.qb)=1.0 v(xdut.xcore.xr12.xp1.q)=1.0 v(xdut.xcore.xr12.xp1.qb)=0 v(xdut.xcore.xr12.xp2.q)=1.0 v(xdut.xcore.xr12.xp2.qb)=0 v(xdut.xcore.xr12.xp3.q)=0 v(xdut.xcore.xr12.xp3.qb)=1.0
.ic v(xdut.xcore.xr13.xb0.q)=0 v(xdut.xcore.xr13.xb0.qb)=1.0 v(xdut.xcore.xr13.xb1.q)=0 v(xdut.xcore.xr13.xb1.qb)=1.0 v(xdut.xcore.xr13.xb2.q)=1.0 v(xdut.xcore.xr13.xb2.qb)=0 v(xdut.xcore.xr13.xb3.q)=1.0 v(xdut.xcore.xr13.xb3.qb)=0
.ic v(xdut.xcore.xr13.xb4.q)=1.0 v(xdut.xcore.xr13.xb4.qb)=0 v(xdut.xcore.xr13.xb5.q)=0 v(xdut.xcore.xr13.xb5.qb)=1.0 v(xdut.xcore.xr13.xb6.q)=0 v(xdut.xcore.xr13.xb6.qb)=1.0 v(xdut.xcore.xr13.xb7.q)=1.0 v(xdut.xcore.xr13.xb7.qb)=0
.ic v(xdut.xcore.xr13.xb8.q)=0 v(xdut.xcore.xr13.xb8.qb)=1.0 v(xdut.xcore.xr13.xb9.q)=0 v(xdut.xcore.xr13.xb9.qb)=1.0 v(xdut.xcore.xr13.xb10.q)=0 v(xdut.xcore.xr13.xb10.qb)=1.0 v(xdut.xcore.xr13.xb11.q)=1.0 v(xdut.xcore.xr13.xb11.qb)=0
.ic v(xdut.xcore.xr13.xp0.q)=0 v(xdut.xcore.xr13.xp0.qb)=1.0 v(xdut.xcore.xr13.xp1.q)=0 v(xdut.xcore.xr13.xp1.qb)=1.0 v(xdut.xcore.xr13.xp2.q)=0 v(xdut.xcore.xr13.xp2.qb)=1.0 v(xdut.xcore.xr13.xp3.q)=1.0 v(xdut.xcore.xr13.xp3.qb)=0
.ic v(xdut.xcore.xr14.xb0.q)=1.0 v(xdut.xcore.xr14.xb0.qb)=0 v(xdut.xcore.xr14.xb1.q)=1.0 v(xdut.xcore.xr14.xb1.qb)=0 v(xdut.xcore.xr14.xb2.q)=0 v(xdut.xcore.xr14.xb2.qb)=1.0 v(xdut.xcore.xr14.xb3.q)=0 v(xdut.xcore.xr14.xb3.qb)=1.0
.ic v(xdut.xcore.xr14.xb4.q)=0 v(xdut.xcore.xr14.xb4.qb)=1.0 v(xdut.xcore.xr14.xb5.q)=0 v(xdut.xcore.xr14.xb5.qb)=1.0 v(xdut.xcore.xr14.xb6.q)=1.0 v(xdut.xcore.xr14.xb6.qb)=0 v(xdut.xcore.xr14.xb7.q)=0 v(xdut.xcore.xr14.xb7.qb)=1.0
.ic v(xdut.xcore.xr14.xb8.q)=0 v(xdut.xcore.xr14.xb8.qb)=1.0 v(xdut.xcore.xr14.xb9.q)=1.0 v(xdut.xcore.xr14.xb9.qb)=0 v(xdut.xcore.xr14.xb10.q)=0 v(xdut.xcore.xr14.xb10.qb)=1.0 v(xdut.xcore.xr14.xb11.q)=0 v(xdut.xcore.xr14.xb11.qb)=1.0
.ic v(xdut.xcore.xr14.xp0.q)=0 v(xdut.xcore.xr14.xp0.qb)=1.0 v(xdut.xcore.xr14.xp1.q)=0 v(xdut.xcore.xr14.xp1.qb)=1.0 v(xdut.xcore.xr14.xp2.q)=0 v(xdut.xcore.xr14.xp2.qb)=1.0 v(xdut.xcore.xr14.xp3.q)=0 v(xdut.xcore.xr14.xp3.qb)=1.0
.ic v(xdut.xcore.xr15.xb0.q)=1.0 v(xdut.xcore.xr15.xb0.qb)=0 v(xdut.xcore.xr15.xb1.q)=1.0 v(xdut.xcore.xr15.xb1.qb)=0 v(xdut.xcore.xr15.xb2.q)=0 v(xdut.xcore.xr15.xb2.qb)=1.0 v(xdut.xcore.xr15.xb3.q)=0 v(xdut.xcore.xr15.xb3.qb)=1.0
.ic v(xdut.xcore.xr15.xb4.q)=0 v(xdut.xcore.xr15.xb4.qb)=1.0 v(xdut.xcore.xr15.xb5.q)=0 v(xdut.xcore.xr15.xb5.qb)=1.0 v(xdut.xcore.xr15.xb6.q)=0 v(xdut.xcore.xr15.xb6.qb)=1.0 v(xdut.xcore.xr15.xb7.q)=0 v(xdut.xcore.xr15.xb7.qb)=1.0
.ic v(xdut.xcore.xr15.xb8.q)=1.0 v(xdut.xcore.xr15.xb8.qb)=0 v(xdut.xcore.xr15.xb9.q)=0 v(xdut.xcore.xr15.xb9.qb)=1.0 v(xdut.xcore.xr15.xb10.q)=1.0 v(xdut.xcore.xr15.xb10.qb)=0 v(xdut.xcore.xr15.xb11.q)=1.0 v(xdut.xcore.xr15.xb11.qb)=0
.ic v(xdut.xcore.xr15.xp0.q)=0 v(xdut.xcore.xr15.xp0.qb)=1.0 v(xdut.xcore.xr15.xp1.q)=0 v(xdut.xcore.xr15.xp1.qb)=1.0 v(xdut.xcore.xr15.xp2.q)=0 v(xdut.xcore.xr15.xp2.qb)=1.0 v(xdut.xcore.xr15.xp3.q)=1.0 v(xdut.xcore.xr15.xp3.qb)=0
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
* checker: expected outputs, changing at each cycle's falling CLK edge; chk flags a wrong output
VXHIT0 x_hit0 0 pwl(0.0000n 0 591.9500n 0 592.0500n {vdd} 611.9500n {vdd} 612.0500n 0 891.9500n 0 892.0500n {vdd} 951.9500n {vdd} 952.0500n 0)
VXHIT1 x_hit1 0 pwl(0.0000n 0 591.9500n 0 592.0500n {vdd} 611.9500n {vdd} 612.0500n 0 891.9500n 0 892.0500n {vdd} 951.9500n {vdd} 952.0500n 0)
VXHIT2 x_hit2 0 pwl(0.0000n 0 671.9500n 0 672.0500n {vdd} 691.9500n {vdd} 692.0500n 0)
VXHIT3 x_hit3 0 pwl(0.0000n 0 451.9500n 0 452.0500n {vdd} 471.9500n {vdd} 472.0500n 0 1031.9500n 0 1032.0500n {vdd} 1071.9500n {vdd} 1072.0500n 0)
VXHIT4 x_hit4 0 pwl(0.0000n 0 551.9500n 0 552.0500n {vdd} 571.9500n {vdd} 572.0500n 0)
VXHIT5 x_hit5 0 pwl(0.0000n 0 431.9500n 0 432.0500n {vdd} 451.9500n {vdd} 452.0500n 0 1091.9500n 0 1092.0500n {vdd})
VXHIT6 x_hit6 0 pwl(0.0000n 0 651.9500n 0 652.0500n {vdd} 671.9500n {vdd} 672.0500n 0)
VXHIT7 x_hit7 0 pwl(0.0000n 0 611.9500n 0 612.0500n {vdd} 631.9500n {vdd} 632.0500n 0 791.9500n 0 792.0500n {vdd} 811.9500n {vdd} 812.0500n 0 951.9500n 0 952.0500n {vdd} 971.9500n {vdd} 972.0500n 0 1011.9500n 0 1012.0500n {vdd} 1031.9500n {vdd} 1032.0500n 0)
VXHIT8 x_hit8 0 pwl(0.0000n 0 471.9500n 0 472.0500n {vdd} 491.9500n {vdd} 492.0500n 0)
VXHIT9 x_hit9 0 pwl(0.0000n 0)
VXHIT10 x_hit10 0 pwl(0.0000n 0 531.9500n 0 532.0500n {vdd} 551.9500n {vdd} 552.0500n 0)
VXHIT11 x_hit11 0 pwl(0.0000n 0 631.9500n 0 632.0500n {vdd} 651.9500n {vdd} 652.0500n 0)
VXHIT12 x_hit12 0 pwl(0.0000n 0 491.9500n 0 492.0500n {vdd} 511.9500n {vdd} 512.0500n 0)
VXHIT13 x_hit13 0 pwl(0.0000n 0 511.9500n 0 512.0500n {vdd} 531.9500n {vdd} 532.0500n 0)
VXHIT14 x_hit14 0 pwl(0.0000n 0)
VXHIT15 x_hit15 0 pwl(0.0000n 0 571.9500n 0 572.0500n {vdd} 591.9500n {vdd} 592.0500n 0)
VXHITANY x_hitany 0 pwl(0.0000n 0 431.9500n 0 432.0500n {vdd} 691.9500n {vdd} 692.0500n 0 791.9500n 0 792.0500n {vdd} 811.9500n {vdd} 812.0500n 0 891.9500n 0 892.0500n {vdd} 971.9500n {vdd} 972.0500n 0 1011.9500n 0 1012.0500n {vdd} 1071.9500n {vdd} 1072.0500n 0 1091.9500n 0 1092.0500n {vdd})
VXHITADDR0 x_hitaddr0 0 pwl(0.0000n 0 431.9500n 0 432.0500n {vdd} 471.9500n {vdd} 472.0500n 0 511.9500n 0 512.0500n {vdd} 531.9500n {vdd} 532.0500n 0 571.9500n 0 572.0500n {vdd} 591.9500n {vdd} 592.0500n 0 611.9500n 0 612.0500n {vdd} 651.9500n {vdd} 652.0500n 0 791.9500n 0 792.0500n {vdd} 811.9500n {vdd} 812.0500n 0 951.9500n 0 952.0500n {vdd} 971.9500n {vdd} 972.0500n 0 1011.9500n 0 1012.0500n {vdd} 1071.9500n {vdd} 1072.0500n 0 1091.9500n 0 1092.0500n {vdd})
VXHITADDR1 x_hitaddr1 0 pwl(0.0000n 0 451.9500n 0 452.0500n {vdd} 471.9500n {vdd} 472.0500n 0 531.9500n 0 532.0500n {vdd} 551.9500n {vdd} 552.0500n 0 571.9500n 0 572.0500n {vdd} 591.9500n {vdd} 592.0500n 0 611.9500n 0 612.0500n {vdd} 691.9500n {vdd} 692.0500n 0 791.9500n 0 792.0500n {vdd} 811.9500n {vdd} 812.0500n 0 951.9500n 0 952.0500n {vdd} 971.9500n {vdd} 972.0500n 0 1011.9500n 0 1012.0500n {vdd} 1071.9500n {vdd} 1072.0500n 0)
VXHITADDR2 x_hitaddr2 0 pwl(0.0000n 0 431.9500n 0 432.0500n {vdd} 451.9500n {vdd} 452.0500n 0 491.9500n 0 492.0500n {vdd} 531.9500n {vdd} 532.0500n 0 551.9500n 0 552.0500n {vdd} 591.9500n {vdd} 592.0500n 0 611.9500n 0 612.0500n {vdd} 631.9500n {vdd} 632.0500n 0 651.9500n 0 652.0500n {vdd} 671.9500n {vdd} 672.0500n 0 791.9500n 0 792.0500n {vdd} 811.9500n {vdd} 812.0500n 0 951.9500n 0 952.0500n {vdd} 971.9500n {vdd} 972.0500n 0 1011.9500n 0 1012.0500n {vdd} 1031.9500n {vdd} 1032.0500n 0 1091.9500n 0 1092.0500n {vdd})
VXHITADDR3 x_hitaddr3 0 pwl(0.0000n 0 471.9500n 0 472.0500n {vdd} 551.9500n {vdd} 552.0500n 0 571.9500n 0 572.0500n {vdd} 591.9500n {vdd} 592.0500n 0 631.9500n 0 632.0500n {vdd} 651.9500n {vdd} 652.0500n 0)
BCHK chk 0 V = pow(abs(cos(3.14159265*(time-40.0000n)/20.0n)),200) * (
+ (v(HIT0)-v(x_hit0))*(v(HIT0)-v(x_hit0)) + (v(HIT1)-v(x_hit1))*(v(HIT1)-v(x_hit1)) + (v(HIT2)-v(x_hit2))*(v(HIT2)-v(x_hit2)) + (v(HIT3)-v(x_hit3))*(v(HIT3)-v(x_hit3))
+ + (v(HIT4)-v(x_hit4))*(v(HIT4)-v(x_hit4)) + (v(HIT5)-v(x_hit5))*(v(HIT5)-v(x_hit5)) + (v(HIT6)-v(x_hit6))*(v(HIT6)-v(x_hit6)) + (v(HIT7)-v(x_hit7))*(v(HIT7)-v(x_hit7))
+ + (v(HIT8)-v(x_hit8))*(v(HIT8)-v(x_hit8)) + (v(HIT9)-v(x_hit9))*(v(HIT9)-v(x_hit9)) + (v(HIT10)-v(x_hit10))*(v(HIT10)-v(x_hit10)) + (v(HIT11)-v(x_hit11))*(v(HIT11)-v(x_hit11))
+ + (v(HIT12)-v(x_hit12))*(v(HIT12)-v(x_hit12)) + (v(HIT13)-v(x_hit13))*(v(HIT13)-v(x_hit13)) + (v(HIT14)-v(x_hit14))*(v(HIT14)-v(x_hit14)) + (v(HIT15)-v(x_hit15))*(v(HIT15)-v(x_hit15))
+ + (v(HITANY)-v(x_hitany))*(v(HITANY)-v(x_hitany)) + v(x_hitany)/vdd*(v(HITADDR0)-v(x_hitaddr0))*(v(HITADDR0)-v(x_hitaddr0)) + v(x_hitany)/vdd*(v(HITADDR1)-v(x_hitaddr1))*(v(HITADDR1)-v(x_hitaddr1)) + v(x_hitany)/vdd*(v(HITADDR2)-v(x_hitaddr2))*(v(HITADDR2)-v(x_hitaddr2))
+ + v(x_hitany)/vdd*(v(HITADDR3)-v(x_hitaddr3))*(v(HITADDR3)-v(x_hitaddr3))) / (vdd*vdd)
RCHK chk 0 1meg
