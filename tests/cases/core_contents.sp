* kompa_core_tb contents: written by scripts/gen_cases.py (generated; do not edit, run make cases)
.ic v(xc.xr0.xb0.q)=0 v(xc.xr0.xb0.qb)=1.0 v(xc.xr0.xb1.q)=0 v(xc.xr0.xb1.qb)=1.0 v(xc.xr0.xb2.q)=0 v(xc.xr0.xb2.qb)=1.0 v(xc.xr0.xb3.q)=0 v(xc.xr0.xb3.qb)=1.0
.ic v(xc.xr0.xb4.q)=0 v(xc.xr0.xb4.qb)=1.0 v(xc.xr0.xb5.q)=0 v(xc.xr0.xb5.qb)=1.0 v(xc.xr0.xb6.q)=0 v(xc.xr0.xb6.qb)=1.0 v(xc.xr0.xb7.q)=0 v(xc.xr0.xb7.qb)=1.0
.ic v(xc.xr0.xb8.q)=0 v(xc.xr0.xb8.qb)=1.0 v(xc.xr0.xb9.q)=0 v(xc.xr0.xb9.qb)=1.0 v(xc.xr0.xb10.q)=0 v(xc.xr0.xb10.qb)=1.0 v(xc.xr0.xb11.q)=0 v(xc.xr0.xb11.qb)=1.0
.ic v(xc.xr0.xp0.q)=0 v(xc.xr0.xp0.qb)=1.0 v(xc.xr0.xp1.q)=0 v(xc.xr0.xp1.qb)=1.0 v(xc.xr0.xp2.q)=0 v(xc.xr0.xp2.qb)=1.0 v(xc.xr0.xp3.q)=0 v(xc.xr0.xp3.qb)=1.0
.ic v(xc.xr1.xb0.q)=1.0 v(xc.xr1.xb0.qb)=0 v(xc.xr1.xb1.q)=1.0 v(xc.xr1.xb1.qb)=0 v(xc.xr1.xb2.q)=1.0 v(xc.xr1.xb2.qb)=0 v(xc.xr1.xb3.q)=1.0 v(xc.xr1.xb3.qb)=0
.ic v(xc.xr1.xb4.q)=1.0 v(xc.xr1.xb4.qb)=0 v(xc.xr1.xb5.q)=1.0 v(xc.xr1.xb5.qb)=0 v(xc.xr1.xb6.q)=1.0 v(xc.xr1.xb6.qb)=0 v(xc.xr1.xb7.q)=1.0 v(xc.xr1.xb7.qb)=0
.ic v(xc.xr1.xb8.q)=1.0 v(xc.xr1.xb8.qb)=0 v(xc.xr1.xb9.q)=1.0 v(xc.xr1.xb9.qb)=0 v(xc.xr1.xb10.q)=1.0 v(xc.xr1.xb10.qb)=0 v(xc.xr1.xb11.q)=1.0 v(xc.xr1.xb11.qb)=0
.ic v(xc.xr1.xp0.q)=0 v(xc.xr1.xp0.qb)=1.0 v(xc.xr1.xp1.q)=0 v(xc.xr1.xp1.qb)=1.0 v(xc.xr1.xp2.q)=1.0 v(xc.xr1.xp2.qb)=0 v(xc.xr1.xp3.q)=1.0 v(xc.xr1.xp3.qb)=0
.ic v(xc.xr2.xb0.q)=1.0 v(xc.xr2.xb0.qb)=0 v(xc.xr2.xb1.q)=0 v(xc.xr2.xb1.qb)=1.0 v(xc.xr2.xb2.q)=1.0 v(xc.xr2.xb2.qb)=0 v(xc.xr2.xb3.q)=0 v(xc.xr2.xb3.qb)=1.0
.ic v(xc.xr2.xb4.q)=0 v(xc.xr2.xb4.qb)=1.0 v(xc.xr2.xb5.q)=1.0 v(xc.xr2.xb5.qb)=0 v(xc.xr2.xb6.q)=0 v(xc.xr2.xb6.qb)=1.0 v(xc.xr2.xb7.q)=1.0 v(xc.xr2.xb7.qb)=0
.ic v(xc.xr2.xb8.q)=1.0 v(xc.xr2.xb8.qb)=0 v(xc.xr2.xb9.q)=0 v(xc.xr2.xb9.qb)=1.0 v(xc.xr2.xb10.q)=1.0 v(xc.xr2.xb10.qb)=0 v(xc.xr2.xb11.q)=0 v(xc.xr2.xb11.qb)=1.0
.ic v(xc.xr2.xp0.q)=1.0 v(xc.xr2.xp0.qb)=0 v(xc.xr2.xp1.q)=1.0 v(xc.xr2.xp1.qb)=0 v(xc.xr2.xp2.q)=1.0 v(xc.xr2.xp2.qb)=0 v(xc.xr2.xp3.q)=1.0 v(xc.xr2.xp3.qb)=0
.ic v(xc.xr3.xb0.q)=1.0 v(xc.xr3.xb0.qb)=0 v(xc.xr3.xb1.q)=1.0 v(xc.xr3.xb1.qb)=0 v(xc.xr3.xb2.q)=1.0 v(xc.xr3.xb2.qb)=0 v(xc.xr3.xb3.q)=1.0 v(xc.xr3.xb3.qb)=0
.ic v(xc.xr3.xb4.q)=0 v(xc.xr3.xb4.qb)=1.0 v(xc.xr3.xb5.q)=0 v(xc.xr3.xb5.qb)=1.0 v(xc.xr3.xb6.q)=0 v(xc.xr3.xb6.qb)=1.0 v(xc.xr3.xb7.q)=0 v(xc.xr3.xb7.qb)=1.0
.ic v(xc.xr3.xb8.q)=0 v(xc.xr3.xb8.qb)=1.0 v(xc.xr3.xb9.q)=0 v(xc.xr3.xb9.qb)=1.0 v(xc.xr3.xb10.q)=0 v(xc.xr3.xb10.qb)=1.0 v(xc.xr3.xb11.q)=0 v(xc.xr3.xb11.qb)=1.0
.ic v(xc.xr3.xp0.q)=0 v(xc.xr3.xp0.qb)=1.0 v(xc.xr3.xp1.q)=0 v(xc.xr3.xp1.qb)=1.0 v(xc.xr3.xp2.q)=1.0 v(xc.xr3.xp2.qb)=0 v(xc.xr3.xp3.q)=0 v(xc.xr3.xp3.qb)=1.0
.ic v(xc.xr4.xb0.q)=1.0 v(xc.xr4.xb0.qb)=0 v(xc.xr4.xb1.q)=1.0 v(xc.xr4.xb1.qb)=0 v(xc.xr4.xb2.q)=1.0 v(xc.xr4.xb2.qb)=0 v(xc.xr4.xb3.q)=0 v(xc.xr4.xb3.qb)=1.0
.ic v(xc.xr4.xb4.q)=0 v(xc.xr4.xb4.qb)=1.0 v(xc.xr4.xb5.q)=0 v(xc.xr4.xb5.qb)=1.0 v(xc.xr4.xb6.q)=0 v(xc.xr4.xb6.qb)=1.0 v(xc.xr4.xb7.q)=0 v(xc.xr4.xb7.qb)=1.0
.ic v(xc.xr4.xb8.q)=0 v(xc.xr4.xb8.qb)=1.0 v(xc.xr4.xb9.q)=0 v(xc.xr4.xb9.qb)=1.0 v(xc.xr4.xb10.q)=0 v(xc.xr4.xb10.qb)=1.0 v(xc.xr4.xb11.q)=0 v(xc.xr4.xb11.qb)=1.0
.ic v(xc.xr4.xp0.q)=1.0 v(xc.xr4.xp0.qb)=0 v(xc.xr4.xp1.q)=1.0 v(xc.xr4.xp1.qb)=0 v(xc.xr4.xp2.q)=0 v(xc.xr4.xp2.qb)=1.0 v(xc.xr4.xp3.q)=0 v(xc.xr4.xp3.qb)=1.0
.ic v(xc.xr5.xb0.q)=1.0 v(xc.xr5.xb0.qb)=0 v(xc.xr5.xb1.q)=1.0 v(xc.xr5.xb1.qb)=0 v(xc.xr5.xb2.q)=1.0 v(xc.xr5.xb2.qb)=0 v(xc.xr5.xb3.q)=1.0 v(xc.xr5.xb3.qb)=0
.ic v(xc.xr5.xb4.q)=1.0 v(xc.xr5.xb4.qb)=0 v(xc.xr5.xb5.q)=1.0 v(xc.xr5.xb5.qb)=0 v(xc.xr5.xb6.q)=0 v(xc.xr5.xb6.qb)=1.0 v(xc.xr5.xb7.q)=0 v(xc.xr5.xb7.qb)=1.0
.ic v(xc.xr5.xb8.q)=0 v(xc.xr5.xb8.qb)=1.0 v(xc.xr5.xb9.q)=0 v(xc.xr5.xb9.qb)=1.0 v(xc.xr5.xb10.q)=1.0 v(xc.xr5.xb10.qb)=0 v(xc.xr5.xb11.q)=1.0 v(xc.xr5.xb11.qb)=0
.ic v(xc.xr5.xp0.q)=1.0 v(xc.xr5.xp0.qb)=0 v(xc.xr5.xp1.q)=1.0 v(xc.xr5.xp1.qb)=0 v(xc.xr5.xp2.q)=0 v(xc.xr5.xp2.qb)=1.0 v(xc.xr5.xp3.q)=1.0 v(xc.xr5.xp3.qb)=0
.ic v(xc.xr6.xb0.q)=1.0 v(xc.xr6.xb0.qb)=0 v(xc.xr6.xb1.q)=0 v(xc.xr6.xb1.qb)=1.0 v(xc.xr6.xb2.q)=0 v(xc.xr6.xb2.qb)=1.0 v(xc.xr6.xb3.q)=0 v(xc.xr6.xb3.qb)=1.0
.ic v(xc.xr6.xb4.q)=0 v(xc.xr6.xb4.qb)=1.0 v(xc.xr6.xb5.q)=0 v(xc.xr6.xb5.qb)=1.0 v(xc.xr6.xb6.q)=0 v(xc.xr6.xb6.qb)=1.0 v(xc.xr6.xb7.q)=0 v(xc.xr6.xb7.qb)=1.0
.ic v(xc.xr6.xb8.q)=0 v(xc.xr6.xb8.qb)=1.0 v(xc.xr6.xb9.q)=0 v(xc.xr6.xb9.qb)=1.0 v(xc.xr6.xb10.q)=0 v(xc.xr6.xb10.qb)=1.0 v(xc.xr6.xb11.q)=0 v(xc.xr6.xb11.qb)=1.0
.ic v(xc.xr6.xp0.q)=1.0 v(xc.xr6.xp0.qb)=0 v(xc.xr6.xp1.q)=0 v(xc.xr6.xp1.qb)=1.0 v(xc.xr6.xp2.q)=0 v(xc.xr6.xp2.qb)=1.0 v(xc.xr6.xp3.q)=0 v(xc.xr6.xp3.qb)=1.0
.ic v(xc.xr7.xb0.q)=0 v(xc.xr7.xb0.qb)=1.0 v(xc.xr7.xb1.q)=1.0 v(xc.xr7.xb1.qb)=0 v(xc.xr7.xb2.q)=0 v(xc.xr7.xb2.qb)=1.0 v(xc.xr7.xb3.q)=0 v(xc.xr7.xb3.qb)=1.0
.ic v(xc.xr7.xb4.q)=0 v(xc.xr7.xb4.qb)=1.0 v(xc.xr7.xb5.q)=0 v(xc.xr7.xb5.qb)=1.0 v(xc.xr7.xb6.q)=0 v(xc.xr7.xb6.qb)=1.0 v(xc.xr7.xb7.q)=0 v(xc.xr7.xb7.qb)=1.0
.ic v(xc.xr7.xb8.q)=0 v(xc.xr7.xb8.qb)=1.0 v(xc.xr7.xb9.q)=0 v(xc.xr7.xb9.qb)=1.0 v(xc.xr7.xb10.q)=0 v(xc.xr7.xb10.qb)=1.0 v(xc.xr7.xb11.q)=0 v(xc.xr7.xb11.qb)=1.0
.ic v(xc.xr7.xp0.q)=1.0 v(xc.xr7.xp0.qb)=0 v(xc.xr7.xp1.q)=0 v(xc.xr7.xp1.qb)=1.0 v(xc.xr7.xp2.q)=0 v(xc.xr7.xp2.qb)=1.0 v(xc.xr7.xp3.q)=0 v(xc.xr7.xp3.qb)=1.0
.ic v(xc.xr8.xb0.q)=0 v(xc.xr8.xb0.qb)=1.0 v(xc.xr8.xb1.q)=1.0 v(xc.xr8.xb1.qb)=0 v(xc.xr8.xb2.q)=0 v(xc.xr8.xb2.qb)=1.0 v(xc.xr8.xb3.q)=1.0 v(xc.xr8.xb3.qb)=0
.ic v(xc.xr8.xb4.q)=0 v(xc.xr8.xb4.qb)=1.0 v(xc.xr8.xb5.q)=1.0 v(xc.xr8.xb5.qb)=0 v(xc.xr8.xb6.q)=0 v(xc.xr8.xb6.qb)=1.0 v(xc.xr8.xb7.q)=1.0 v(xc.xr8.xb7.qb)=0
.ic v(xc.xr8.xb8.q)=0 v(xc.xr8.xb8.qb)=1.0 v(xc.xr8.xb9.q)=1.0 v(xc.xr8.xb9.qb)=0 v(xc.xr8.xb10.q)=0 v(xc.xr8.xb10.qb)=1.0 v(xc.xr8.xb11.q)=1.0 v(xc.xr8.xb11.qb)=0
.ic v(xc.xr8.xp0.q)=0 v(xc.xr8.xp0.qb)=1.0 v(xc.xr8.xp1.q)=1.0 v(xc.xr8.xp1.qb)=0 v(xc.xr8.xp2.q)=1.0 v(xc.xr8.xp2.qb)=0 v(xc.xr8.xp3.q)=0 v(xc.xr8.xp3.qb)=1.0
.ic v(xc.xr9.xb0.q)=1.0 v(xc.xr9.xb0.qb)=0 v(xc.xr9.xb1.q)=0 v(xc.xr9.xb1.qb)=1.0 v(xc.xr9.xb2.q)=1.0 v(xc.xr9.xb2.qb)=0 v(xc.xr9.xb3.q)=0 v(xc.xr9.xb3.qb)=1.0
.ic v(xc.xr9.xb4.q)=1.0 v(xc.xr9.xb4.qb)=0 v(xc.xr9.xb5.q)=0 v(xc.xr9.xb5.qb)=1.0 v(xc.xr9.xb6.q)=1.0 v(xc.xr9.xb6.qb)=0 v(xc.xr9.xb7.q)=0 v(xc.xr9.xb7.qb)=1.0
.ic v(xc.xr9.xb8.q)=1.0 v(xc.xr9.xb8.qb)=0 v(xc.xr9.xb9.q)=0 v(xc.xr9.xb9.qb)=1.0 v(xc.xr9.xb10.q)=1.0 v(xc.xr9.xb10.qb)=0 v(xc.xr9.xb11.q)=0 v(xc.xr9.xb11.qb)=1.0
.ic v(xc.xr9.xp0.q)=0 v(xc.xr9.xp0.qb)=1.0 v(xc.xr9.xp1.q)=1.0 v(xc.xr9.xp1.qb)=0 v(xc.xr9.xp2.q)=1.0 v(xc.xr9.xp2.qb)=0 v(xc.xr9.xp3.q)=0 v(xc.xr9.xp3.qb)=1.0
.ic v(xc.xr10.xb0.q)=0 v(xc.xr10.xb0.qb)=1.0 v(xc.xr10.xb1.q)=0 v(xc.xr10.xb1.qb)=1.0 v(xc.xr10.xb2.q)=0 v(xc.xr10.xb2.qb)=1.0 v(xc.xr10.xb3.q)=0 v(xc.xr10.xb3.qb)=1.0
.ic v(xc.xr10.xb4.q)=0 v(xc.xr10.xb4.qb)=1.0 v(xc.xr10.xb5.q)=0 v(xc.xr10.xb5.qb)=1.0 v(xc.xr10.xb6.q)=0 v(xc.xr10.xb6.qb)=1.0 v(xc.xr10.xb7.q)=0 v(xc.xr10.xb7.qb)=1.0
.ic v(xc.xr10.xb8.q)=0 v(xc.xr10.xb8.qb)=1.0 v(xc.xr10.xb9.q)=0 v(xc.xr10.xb9.qb)=1.0 v(xc.xr10.xb10.q)=0 v(xc.xr10.xb10.qb)=1.0 v(xc.xr10.xb11.q)=0 v(xc.xr10.xb11.qb)=1.0
.ic v(xc.xr10.xp0.q)=1.0 v(xc.xr10.xp0.qb)=0 v(xc.xr10.xp1.q)=1.0 v(xc.xr10.xp1.qb)=0 v(xc.xr10.xp2.q)=1.0 v(xc.xr10.xp2.qb)=0 v(xc.xr10.xp3.q)=1.0 v(xc.xr10.xp3.qb)=0
.ic v(xc.xr11.xb0.q)=1.0 v(xc.xr11.xb0.qb)=0 v(xc.xr11.xb1.q)=1.0 v(xc.xr11.xb1.qb)=0 v(xc.xr11.xb2.q)=1.0 v(xc.xr11.xb2.qb)=0 v(xc.xr11.xb3.q)=1.0 v(xc.xr11.xb3.qb)=0
.ic v(xc.xr11.xb4.q)=0 v(xc.xr11.xb4.qb)=1.0 v(xc.xr11.xb5.q)=0 v(xc.xr11.xb5.qb)=1.0 v(xc.xr11.xb6.q)=0 v(xc.xr11.xb6.qb)=1.0 v(xc.xr11.xb7.q)=0 v(xc.xr11.xb7.qb)=1.0
.ic v(xc.xr11.xb8.q)=0 v(xc.xr11.xb8.qb)=1.0 v(xc.xr11.xb9.q)=0 v(xc.xr11.xb9.qb)=1.0 v(xc.xr11.xb10.q)=0 v(xc.xr11.xb10.qb)=1.0 v(xc.xr11.xb11.q)=0 v(xc.xr11.xb11.qb)=1.0
.ic v(xc.xr11.xp0.q)=0 v(xc.xr11.xp0.qb)=1.0 v(xc.xr11.xp1.q)=0 v(xc.xr11.xp1.qb)=1.0 v(xc.xr11.xp2.q)=1.0 v(xc.xr11.xp2.qb)=0 v(xc.xr11.xp3.q)=0 v(xc.xr11.xp3.qb)=1.0
.ic v(xc.xr12.xb0.q)=1.0 v(xc.xr12.xb0.qb)=0 v(xc.xr12.xb1.q)=1.0 v(xc.xr12.xb1.qb)=0 v(xc.xr12.xb2.q)=0 v(xc.xr12.xb2.qb)=1.0 v(xc.xr12.xb3.q)=0 v(xc.xr12.xb3.qb)=1.0
.ic v(xc.xr12.xb4.q)=0 v(xc.xr12.xb4.qb)=1.0 v(xc.xr12.xb5.q)=1.0 v(xc.xr12.xb5.qb)=0 v(xc.xr12.xb6.q)=1.0 v(xc.xr12.xb6.qb)=0 v(xc.xr12.xb7.q)=1.0 v(xc.xr12.xb7.qb)=0
.ic v(xc.xr12.xb8.q)=1.0 v(xc.xr12.xb8.qb)=0 v(xc.xr12.xb9.q)=0 v(xc.xr12.xb9.qb)=1.0 v(xc.xr12.xb10.q)=0 v(xc.xr12.xb10.qb)=1.0 v(xc.xr12.xb11.q)=0 v(xc.xr12.xb11.qb)=1.0
.ic v(xc.xr12.xp0.q)=0 v(xc.xr12.xp0.qb)=1.0 v(xc.xr12.xp1.q)=1.0 v(xc.xr12.xp1.qb)=0 v(xc.xr12.xp2.q)=1.0 v(xc.xr12.xp2.qb)=0 v(xc.xr12.xp3.q)=0 v(xc.xr12.xp3.qb)=1.0
.ic v(xc.xr13.xb0.q)=1.0 v(xc.xr13.xb0.qb)=0 v(xc.xr13.xb1.q)=0 v(xc.xr13.xb1.qb)=1.0 v(xc.xr13.xb2.q)=0 v(xc.xr13.xb2.qb)=1.0 v(xc.xr13.xb3.q)=1.0 v(xc.xr13.xb3.qb)=0
.ic v(xc.xr13.xb4.q)=0 v(xc.xr13.xb4.qb)=1.0 v(xc.xr13.xb5.q)=0 v(xc.xr13.xb5.qb)=1.0 v(xc.xr13.xb6.q)=1.0 v(xc.xr13.xb6.qb)=0 v(xc.xr13.xb7.q)=0 v(xc.xr13.xb7.qb)=1.0
.ic v(xc.xr13.xb8.q)=1.0 v(xc.xr13.xb8.qb)=0 v(xc.xr13.xb9.q)=1.0 v(xc.xr13.xb9.qb)=0 v(xc.xr13.xb10.q)=1.0 v(xc.xr13.xb10.qb)=0 v(xc.xr13.xb11.q)=0 v(xc.xr13.xb11.qb)=1.0
.ic v(xc.xr13.xp0.q)=0 v(xc.xr13.xp0.qb)=1.0 v(xc.xr13.xp1.q)=1.0 v(xc.xr13.xp1.qb)=0 v(xc.xr13.xp2.q)=1.0 v(xc.xr13.xp2.qb)=0 v(xc.xr13.xp3.q)=0 v(xc.xr13.xp3.qb)=1.0
.ic v(xc.xr14.xb0.q)=1.0 v(xc.xr14.xb0.qb)=0 v(xc.xr14.xb1.q)=0 v(xc.xr14.xb1.qb)=1.0 v(xc.xr14.xb2.q)=0 v(xc.xr14.xb2.qb)=1.0 v(xc.xr14.xb3.q)=1.0 v(xc.xr14.xb3.qb)=0
.ic v(xc.xr14.xb4.q)=1.0 v(xc.xr14.xb4.qb)=0 v(xc.xr14.xb5.q)=1.0 v(xc.xr14.xb5.qb)=0 v(xc.xr14.xb6.q)=0 v(xc.xr14.xb6.qb)=1.0 v(xc.xr14.xb7.q)=1.0 v(xc.xr14.xb7.qb)=0
.ic v(xc.xr14.xb8.q)=0 v(xc.xr14.xb8.qb)=1.0 v(xc.xr14.xb9.q)=1.0 v(xc.xr14.xb9.qb)=0 v(xc.xr14.xb10.q)=1.0 v(xc.xr14.xb10.qb)=0 v(xc.xr14.xb11.q)=0 v(xc.xr14.xb11.qb)=1.0
.ic v(xc.xr14.xp0.q)=1.0 v(xc.xr14.xp0.qb)=0 v(xc.xr14.xp1.q)=1.0 v(xc.xr14.xp1.qb)=0 v(xc.xr14.xp2.q)=1.0 v(xc.xr14.xp2.qb)=0 v(xc.xr14.xp3.q)=0 v(xc.xr14.xp3.qb)=1.0
.ic v(xc.xr15.xb0.q)=0 v(xc.xr15.xb0.qb)=1.0 v(xc.xr15.xb1.q)=0 v(xc.xr15.xb1.qb)=1.0 v(xc.xr15.xb2.q)=1.0 v(xc.xr15.xb2.qb)=0 v(xc.xr15.xb3.q)=1.0 v(xc.xr15.xb3.qb)=0
.ic v(xc.xr15.xb4.q)=1.0 v(xc.xr15.xb4.qb)=0 v(xc.xr15.xb5.q)=0 v(xc.xr15.xb5.qb)=1.0 v(xc.xr15.xb6.q)=0 v(xc.xr15.xb6.qb)=1.0 v(xc.xr15.xb7.q)=1.0 v(xc.xr15.xb7.qb)=0
.ic v(xc.xr15.xb8.q)=1.0 v(xc.xr15.xb8.qb)=0 v(xc.xr15.xb9.q)=1.0 v(xc.xr15.xb9.qb)=0 v(xc.xr15.xb10.q)=1.0 v(xc.xr15.xb10.qb)=0 v(xc.xr15.xb11.q)=0 v(xc.xr15.xb11.qb)=1.0
.ic v(xc.xr15.xp0.q)=1.0 v(xc.xr15.xp0.qb)=0 v(xc.xr15.xp1.q)=1.0 v(xc.xr15.xp1.qb)=0 v(xc.xr15.xp2.q)=1.0 v(xc.xr15.xp2.qb)=0 v(xc.xr15.xp3.q)=0 v(xc.xr15.xp3.qb)=1.0
