# Whole-macro runs stopped with 'timestep too small' at the header's sleep-entry nodes

Seen: runs of the whole macro stopped with ngspice's 'Timestep too small', always naming a node of
kompa_header's sleep-entry delay (sb or x): about one run in fifteen with chgtol = 1e-15 (the access bench
at tt at 105 ns, the sleep bench at ff_hot at 3.2 ns, margin sample 7 at ff_hot at 23.9 ns, the write
bench at sf_cold at 183 ns), and six of eight runs tried with ngspice's own chgtol of 1e-14 (among them
the search bench at tt at 393 ns and the write bench at sf_cold at 0.84 ns).

What was tried, each on a copy of a failing run's netlist (notes/sim_speed.md has the speeds):
1. The MOS capacitor on x was an NMOS with gate on x and source, drain and body on VSS, so all of its
   terminals sat at 0 V while awake. Removed from a copy of a failing run (the write bench at sf_cold,
   stopped at 0.84 ns), that run went on. It is now a PMOS
   from x to xb (gate on x, channel on xb), inverted while awake and never at zero bias on all terminals;
   the inverter's gain multiplies it as xb falls, so 1 x 2 um gave 21.2 ns of entry delay at ff_hot,
   18.9 ns at ss_cold and 20.5 ns at tt (kompa_header_tb, whose supply then stayed at 1.2 V at every
   corner: design review D18). The fixed entry delay has since been replaced by the sleep latch. An NMOS from x to xb, tried first, draws its
   channel's charge from x: a saved run showed x at -0.4 mV after the wake.
2. Every bench starts asleep, so the stimulus now sets the delay's nodes as after a long sleep (x and the
   header gate high, xb low) instead of at 0 V, where x sat at zero bias on the weak pull-up alone.
3. The runs still stopped 2 to 3 ns after the wake at 2 ns (at sb or x, at tt and sf_cold), while VDDP
   powers the periphery up from 0 V. A wider or longer pin buffer, a wider discharge NMOS, a discharge
   NMOS with its own driver, a stack of 1 um devices for the weak pull-up, and 20 fF on sb and x each
   moved the stop by a fraction of a ns and did not remove it; ngspice names the first node, in its own
   order, that has not settled, and the header's nodes come first in kompa_top, so the name does not
   point at the device (with the core's instance first, the same stop named a cell's node). Holding
   ngspice's step to 20 ps for the 10 ns after the wake (a source of breakpoints in the stimulus) let both
   failing runs through the wake; the benches hold it for 6 ns, past every stop seen (1.7 to 2.8 ns after
   the wake).

4. With ngspice's own chgtol (1e-14) the runs then stopped while awake, 2.7 to 4.2 ns after a CLK edge,
   where the sense latches or the cells regenerate (sleep at ff_hot at 43.8 ns, write at sf_cold at
   62.7 ns, power at tt at 152.9 ns, search at tt at 364 ns). With the core's instance first in
   kompa_top the sleep run stopped at the same instant naming a cell's node: every node fails the test
   there, not one. Copies of the sleep, write and power runs went past their stops with trtol 4, with
   chgtol 3e-15 and with chgtol 1e-15 (and the sleep run with reltol 5e-4 and with 0.1 ns steps).

5. CI's clean-clone run of commit 9e3b30f (stopped by hand after 28 minutes for this change) still had the
   search bench stop at sf_cold at 62.9 ns and at ss_cold at 405.8 ns. A copy of the sf_cold run went past
   its stop with rshunt = 1e12 and with rshunt = 1e10 (a conductance from every node to ground, which gives
   a node that floats, such as a cell's storage node while its row's WS is low, a path to settle on).

6. CI's clean-clone run of commit 79481c6 (stopped by hand after 27 minutes) had the search bench stop at
   every corner it had reached: tt at 464.8 ns, fs_hot at 412.9 ns, ss_cold at 594.0 ns, sf_cold at
   122.9 ns. Every one of those runs used KLU, as did every run stopped with ngspice's own chgtol; the
   runs of the previous session (Sparse 1.3, ngspice's default here) stopped about one in fifteen. A
   copy of the sf_cold run stopped again at 122.873 ns with KLU (the stop repeats to the picosecond) and
   went past it with Sparse 1.3 and nothing else changed; copies at tt, fs_hot and ss_cold with Sparse
   1.3 were still running, past their KLU stops' instants in simulated time not yet known, when this
   was written. Item 7 shows that the solver was not the cause.
7. With Sparse 1.3 the functional benches on ngspice's own chgtol still stopped (the sf_cold search copy at
   263.2 ns; the power bench at tt at 113.1 ns), while no margin run and no access run of CI's two runs
   above stopped (chgtol 1e-15, trtol 4, KLU; 22 and 29 margin samples at ff_hot had started, and the
   access run at ss_cold finished). Every run that stopped after items 1 to 3 had ngspice's own chgtol,
   so the charge tolerance is the likely cause; not proven.

8. The cause, found this session: ngspice's step grows (doubling each step) through a quiet stretch, and a
   self-timed event of the macro then falls inside one long step. A copy of the sleep bench at ff_hot with
   trtol 50 stopped at 43.9 ns, 3.9 ns after a search edge; all its nodes, written out to its stop, showed
   its last steps at 144, 288, 576 and 559 ps, with the sense latches of all 16 rows switching and a
   node of the timing block's SAE delay element at 1.85 V (above the 1.32 V supply) inside them. Nothing in the
   clock or the inputs marks that instant: SAE comes from the replica row. The same runs went on with the
   largest step held to 100 ps (trtol 20 and trtol 50; with 200 ps, trtol 50 stopped again at 43.7 ns).
   Without the 20 ps breakpoints after the wake, the search deck stopped 1.6 to 2.6 ns after the wake at
   all five corners (trtol 20, largest step 2 ns), and went through it at all five with the largest step
   held to 100 ps and no breakpoints at all. Runs that did not help: Sparse 1.3 in place of KLU, no
   rshunt, gmin 1e-10, itl4 40, each on the sleep copy with trtol 50 (each stopped at 43.39 or 43.95 ns; the
   unchanged copy stopped at 43.39 ns, and at 43.95 ns with its run cut to 46 ns). trtol 20 with
   the old 2 ns largest step stopped the search bench at sf_cold at 122.9 ns (2.9 ns after a write
   edge, the instant at which KLU had stopped it before, item 6) and the sleep bench at ff_hot at
   2172.4 ns.

9. CI's clean-clone run of commit f2cadf4 (with item 8's fix; stopped by hand after 52 minutes, when it was
   clear it would not finish in CI's time) still had the search bench stop at tt at 545.0 ns, at ff_hot at
   463.8 ns and at fs_hot at 484.4 ns, each 3.8 to 5.0 ns after a search edge, after 25, 21 and 22 cycles
   that were all right; its 60 margin samples, its access run and its wake run at tt finished. Copies of
   the tt run, each with one change, to 600 ns (`ngspice -b` on the run's own deck): Sparse 1.3 and gmin
   1e-10 stopped at 545.029 ns as the unchanged run did, trap at 525.3 ns; rshunt = 1e10 (100 pS from every
   node to ground in place of 1 pS) ran to 600 ns. The copies with trtol 4, reltol 5e-4, chgtol 1e-16 and
   maxord 1 were stopped unfinished to free the machine for CI. With the solver or gmin changed the stop repeats to
   the picosecond, and a shunt a hundred times stronger removed it to at least 600 ns. CI's clean-clone run
   of commit ca65cd8, with that shunt in every bench, then had the search bench stop at fs_hot at 424.4 ns
   (484.4 ns with 1 pS): the shunt moves the stops, it does not cure them.

10. On the sleep copy with trtol 50 and the 2 ns largest step (item 8's stop, at 43.39 ns, reached in about
   3 minutes): rshunt 1e10 and 1e9 stopped there too (43.387 and 43.384 ns), so in that run the shunt is
   not the cure. The kit's PSP103 compiled here from its own Verilog-A with OpenVAF (for this test only,
   loaded in place of the kit's psp103.osdi) stopped at the same 43.3876 ns, and so did a compile whose
   induced-gate-noise network was cut down (the NOI node's conductance, which the model sets to one over a
   quantity clipped at 1e-40, fixed at 1 S): that network is not the cause of this stop. While the step was cut, ngspice
   warned of a singular matrix at standard-cell nodes (xdut.xpc.xfa8.sb, xdut.xenc.a4_2): the matrix is out
   of scale once the step is below about 1e-18 s, after the first failed step, not before it. Open.

Fix: no bench lets a step exceed 100 ps where the macro is awake: the tran line of every busy bench names
100 ps as its largest step, and the sleep bench, which needs 2 ns steps through two microseconds of quiet
sleep, gets breakpoints every 250 ps through its busy spans from its stimulus (VGUARD, which holds its
steps to 100 ps or less). The 20 ps breakpoints after each wake are gone. The design changes of items 1 and
2, chgtol 1e-15 and KLU stay; rshunt is 1e10 (item 9) in every bench but the sleep bench, which measures
under 1 uA and keeps 1e12. The benches that read logic levels and mean currents run with
trtol 20, the margin bench with trtol 10 and the access bench with trtol 4. What holds for every corner and sample is seen in
CI's whole run (the README names it). Not cured: the 100 ps steps removed the stops of item 8's loose copies
and of the wake without breakpoints, but the search bench still stops 3.8 to 5 ns after a search edge and
the wake bench stopped at fs_hot (items 9 and 10; signoff/pending). The cause is open.

## This session (first milestone, part 1)

11. Settings compared on the search deck at tt, each a whole run of the pattern (1130 ns, `ngspice -b` on
    a copy of `signoff sim signoff/kompa.toml search --corner tt`'s deck, seven runs at once):
    Gear, trtol 20, chgtol 1e-15, largest step 250 ps: stopped at 464.7 ns; trap, trtol 7, chgtol 1e-14,
    100 ps: stopped at 525.3 ns; trap, trtol 20, chgtol 1e-15, 100 ps: ran to the end, but flag 7 read 1
    through the first 17 cycles after the wake, where every other run read 0 (a numerical power-up state:
    trap with a loose trtol is not trusted here); Gear with ngspice's own trtol (7) and chgtol (1e-14),
    100 ps: ran to the end, every cycle right (73,785 iterations).
12. The stop at 464.7 ns, with every node written out from 455 ns: in its last step (140 ps) the inner node
    of the SAE margin's delay element (kompa_timing_dly: a long-channel inverter, L = 2.5 um, driven straight
    by a gate output into about 2 fF) fell from 1.18 V to 0.60 V while SAE began to rise. Item 8's run saw the
    same node at 1.85 V: the sharp input edge couples that node through the long devices' gate charge far
    past the rails. The delay element is now two of the kit's delay gates (each an inverter into two
    L = 0.5 um inverters and an output inverter, every long device driven by an inverter and loading a long
    gate): FEN and SAE within 2% of before in kompa_timing_tb at tt, ss_cold and ff_hot, the write's WS-low
    time 2.06 ns at tt and 2.22 ns at sf_cold (more than the 1.04 ns that sf_cold needs).
13. A cheap reproducer that stops at the wake: the sleep deck at ff_hot without its guard, trtol 50 and a
    2 ns largest step stops at 3.35 ns (40 s). It went through with reltol 1e-4 and trtol 200 and stopped with
    reltol 1e-4 and trtol 500: at the wake the step size, not Newton's tolerance, decides. It stopped
    unchanged with the header as 48 separate 10 um devices, with itl4 100, with abstol 1e-12, with trap,
    and with 0.2 fF on every node (cshunt).

14. The macro with the sleep latch, WG drivers and input buffers stopped at start-up at ff_hot (0.16 ns)
    and fs_hot (0.23 ns), ngspice naming the CLK buffer's inner node, and at fs_hot without the buffers
    too (naming SLEEPB). Cause: with uic every node starts at 0 V, so the header's delay chain, the BUSY
    gate, SLEEPB, every WS (0 V) and every WG (driven up by its inverter) started far from the asleep
    state that the latch was preset to, and the regenerative settling of the latch and chain stopped the
    step. Trtol 7, 12 or 20, reltol 1e-4, 2 fF on every pin and the buffers on a supply of their own did
    not help. Every row also started in its set phase (WG at 0.64 V, WS low in a saved run at fs_hot),
    which can set stored zeros to 1 before WS and WG settle. Fix: the benches preset the always-on domain as after a long sleep (latch, header gate,
    delay chain, SLEEPB, the BUSY gate, WS at VDD and WG at VSS in every row) and the input buffers at their
    inputs' levels (scripts/kompa_cases.py, initial_contents); the first 5 ns of the search deck then ran
    through at both hot corners.
15. With that start and trtol 20 the whole search deck stopped with 'timestep too small' at fs_hot at
    39.07 ns and at ff_hot at 185.3 ns with the inputs through kit buffers, and at tt at 99.49 ns with the
    pins driven straight from the sources; with trtol 12 and the buffers at fs_hot at 299.7 ns. ngspice
    named a quiet node each time (the CLK buffer's inner node, SLEEPB), and 2 fF on SLEEPB stopped the tt
    run at the same instant to the picosecond. Every node saved through the tt stop shows the cause: the
    inputs had changed 0.7 ns before for the next edge, and the ones count and the count register's
    master latch were switching with 100 ps steps (q0 of the count fell 1.07 V in one step), after which
    no step converged. A loose trtol lets Gear take the 100 ps cap straight through fast logic edges.
    Fix: the benches keep ngspice's own trtol (7) (signoff/pending, trtol); run S7 ran the whole pattern
    with it and the buffers at every corner (README).

16. The hand-written kompa_core_tb drives its K lines from B sources that take each bit of a KEY node
    with floor(). With KEY stepping to the next key at the instant KEN rose, the sources switched at every
    integer KEY passed through during its 0.1 ns ramp, and the run crawled at steps of about 1e-13 s
    after 32 ns. Fix: KEY and COUNT change 5 ns before KEN rises, while every K line is held high
    whatever KEY is; the bench then takes 3 minutes at tt.

Fix now: the benches take Gear with ngspice's own trtol (7) and chgtol (1e-14) and a 100 ps largest step
(benches/kompa_dut.sp), start the always-on domain and the input buffers from their asleep levels (item
14), and the SAE and FEN margins and the write phases use the kit's delay gates. The runs that show it at
every corner are named in the README.
