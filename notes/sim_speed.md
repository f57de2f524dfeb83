# Whole-macro runs were too slow for CI

Seen: CI's whole sign-off run (commit 4b1b386) did not finish in 116 minutes. The macro is 4787 PSP103
devices; a run spent about 90% of its time loading the matrix (the model's evaluation), about 2.5 s of CPU
for each simulated ns, and the search bench simulates 1130 ns at five corners and once more for the
planted fault.

Measured (ngspice 45, one thread; the margin deck at tt, sample 1, 24 ns; the search deck's first 200 ns
at tt; CPU seconds of the whole run):

| options | margin s | REF mV | DML0 mV | DML1 mV | search 200 ns s |
|---|---|---|---|---|---|
| reference: gear, reltol 1e-4, chgtol 1e-16, trtol 1, 10 ps steps | 593 | 568.4 | 76.4 | 1118.2 | |
| gear, reltol 1e-3, chgtol 1e-15 (Sparse 1.3, the old benches) | 129 | 567.4 | 76.2 | 1115.1 | 644 |
| the same with KLU | 108 | 567.4 | 76.2 | 1115.1 | 518 |
| KLU, chgtol 1e-14 (ngspice's own) | 63 | 564.3 | 77.6 | 1089.4 | 273 (1) |
| KLU, trap | 80 | 562.1 | 66.3 | 1103.3 | 350 |
| KLU, gear, trtol 20 | 68 | 562.3 | 66.4 | 1073.2 | 183 |

(1) on a copy whose header had its weak pull-up as four 1 um devices (a version later dropped); the
unchanged netlist stopped at 0.6 ns with 'timestep too small' (notes/timestep_too_small.md). Trap with trtol 10 stopped with 'timestep too small' in the margin deck.

Cause: the benches ran with ngspice's Sparse 1.3 solver (KLU is built in but not the default here) and a
charge tolerance ten times tighter than ngspice's own everywhere, which the functional benches do not need.

Fix: every bench names KLU (the same results as Sparse 1.3, about 20% sooner). ngspice's own chgtol of
1e-14, which would have halved the functional benches' time, stopped most runs (notes/timestep_too_small.md),
so every bench keeps chgtol 1e-15 and adds trtol 4, which costs time again. Trap and a looser trtol were not
taken: trap stalled, and trtol 20 moved DML0 by 10 mV. The sleep bench lets its steps grow to 2 ns through
the quiet microseconds of sleep. Not met: the issue's 60 minutes for CI; from the figures above the whole
sign-off run needs about two hours on 8 cores (five search runs of about 50 minutes, 60 margin samples,
then the planted fault's search run), and tests/test_signoff.py allows it 175 minutes.

# CI's whole run still did not finish in its two hours

Seen: CI's clean-clone run of commit 7d6e78a was stopped at 7200 s inside `make test`, before the sign-off
run ended. Cause, measured in this session and the one before (ngspice 45, one thread a run; Newton iterations, which set the
time: about 25 ms each with one run on the machine and about 60 ms each with eight or more at once):

| the search deck's first 150 ns at tt | iterations | timepoints |
|---|---|---|
| trtol 4, breakpoints every 20 ps for 6 ns after the wake (the benches of 7d6e78a) | 18,442 | 5,461 |
| trtol 20, breakpoints every 200 ps after the wake | 8,177 | 1,940 |
| the same with vntol 1e-4 | 7,870 | 1,957 |
| trtol 50, breakpoints every 200 ps after the wake | 5,024 | 927 |
| trtol 20, largest step 100 ps, no breakpoints | 9,169 | 2,500 |
| trtol 50, largest step 100 ps, no breakpoints | 7,209 | 1,868 |

| the margin deck at ff_hot, sample 1, largest step 100 ps | iterations | match_mv | mismatch_mv |
|---|---|---|---|
| trtol 4 | 3,739 | 450.3 | 608.0 |
| trtol 10 | 2,692 | 450.1 | 602.0 |
| trtol 20 | 1,921 | 455.1 | 566.0 |

On the sleep deck's first 60 ns at ff_hot (trtol 20, largest step 100 ps: 3,274 iterations), abstol 1e-9
(3,249), abstol 1e-8 (3,081), vntol 1e-5 (3,175), reltol 2e-3 (2,696) and trap (2,813) gained little;
trtol 50 with reltol 2e-3 stopped at 43.9 ns even with the 100 ps largest step.

The breakpoints every 20 ps after each wake cost about 1,300 timepoints a wake (ngspice cuts its step to a
tenth of the gap after each breakpoint): two thirds of the margin bench's run. reltol 2e-3 stopped the
search deck at 84, 125 and 144 ns (tt, ss_cold, sf_cold); trtol 50 and trtol 20 with the 2 ns largest step
stopped runs too (notes/timestep_too_small.md, item 8).

Fix: no breakpoints after the wakes; the largest step is 100 ps in every busy span (which also removes the
stops); the benches that read logic levels and mean currents (search, write, wake, sleep, power) run with
trtol 20, the margin bench with trtol 10 and the access bench with trtol 4; tests/test_signoff.py allows the sign-off run 110
minutes, inside CI's two hours.

Not met: CI's clean-clone run of commit f2cadf4, stopped by hand after 52 minutes, ran the five search runs,
the access run and then the 60 margin samples (two or three at once) first, eight runs in all at a time;
the margin samples were done after about 45 minutes, and the search runs, which stopped (notes/
timestep_too_small.md, item 9), had reached 464 to 545 ns of their 1130 ns after 30 to 36 minutes. A search
run that goes to its end would so take about 75 minutes with eight runs at once, and the planted fault adds
one more: the whole run needs about two hours, against the issue's 60 minutes and CI's two hours. What would
cut it further: fewer Newton iterations per ns in the search bench (about 57 at trtol 20 with 100 ps steps),
or a warm start for the margin samples in place of their power-up (about 40% of each).

# The power bench printed no figure

Seen: `signoff sim signoff/kompa.toml power --corner tt` (commit 6d8f233) ran to its end and printed
i_avg = -146.5 uA, but p_active_mw failed: 'no such vector as v(vdd)'. Cause: the deck's save list held
i(VDD) and not v(VDD), which its v_dd measure reads. Fix: v(VDD) is saved; not rerun in that session.

# This session: one search run at tt, and what the sign-off run costs

Measured (ngspice 45, one thread a run, seven or eight runs at once on this machine's 8 cores; whole runs
of the search pattern, 1130 ns): Gear with ngspice's own trtol and chgtol and a 100 ps largest step took
73,785 Newton iterations and 39.5 minutes of wall time (about 32 ms an iteration, 90% of it in the devices'
model evaluation); a 250 ps largest step with trtol 20 and chgtol 1e-15 reached 465 ns in 15.9 minutes
before it stopped, and a 200 ps largest step stopped the ss_cold run at 170.9 ns, so the step stays at 100 ps.

What bounds CI's wall time: the search bench runs at five corners side by side (search_typical and
search_corners), then the planted fault's rerun at tt. The search deck's checker (a behavioural node that
compares every output with its expected level about each reading instant) stops a run at its first wrong
cycle, and the pattern puts the keys that catch a stuck count bit first among its searches, so the fault's
run ends at its cycle 18 (418 ns) instead of running the whole pattern.

Measured in the clean-clone CI run of commit 916fa00: the five search runs side by side took 48 minutes
(ss_cold ended at its cycle 19 by the checker), the fault's rerun, alone on the machine, 18 minutes for its
417 ns: about 2.5 s a simulated ns in both, so the runs are not slowed by each other here, and the wall time
is the longest search run plus the fault's. .ci/run took 66.2 minutes, over the issue's 60 (pending ci_time).

# Each bench against its line of the simulation budget

The plan's simulation budget prices every bench in core-minutes at 3.5 CPU seconds a simulated ns. The
clean-clone CI run C7 (commit 07a4a7e, 70.7 minutes) and the runs of the change that followed it gave the
costs below, each with one thread and up to seven other runs beside it.

| bench | budget (core-minutes) | measured (core-minutes) | run | what sets it |
|---|---|---|---|---|
| search, 5 corners | 320 | 248 | C7 | 2.44 to 2.85 s a ns over 1,102 ns a corner |
| sleep | 50 | 42 | L1 | about 800 busy ns at 3.2 s a ns; the 100 us with the clock stopped take a few hundred steps of up to 2 us |
| power | 38 | 30 | C7 | 663 ns at 2.68 s a ns |
| access | 7 | 4.4 | C7, A2 | 121 ns at 2.16 s a ns |
| wake, 5 corners | 20 | 13.5 | C7 | 63 ns at 2.2 to 2.8 s a ns |
| margin, 60 samples on the fixture | 90 | 92 | C7 | 79 ns at 1.0 to 1.4 s a ns, the fixture holding 39% of the macro's devices |
| race sweeps | 40 | 46 | S2, W2 | 12 wakes a sleep_edge corner, 17 a wake_edge run (four runs); every point repeats the wake from VDDP at 0 V |
| power_up, 2 corners | none | 20 | P1 | a 1 us ramp whose array resolves near 0.69 V and needs 200 ps steps there |

The search pattern stays the longest single run, so the sign-off's wall time is that run plus the
fault's reruns and pytest, as long as the other runs fit on the three cores left beside the five
search runs. In C7 they did, with the margin samples ending 55 minutes into the run. The sleep bench of
this change costs 9 minutes less than C7's, and the race sweeps and power_up add about 40 core-minutes,
which fit in the same cores.

The progress lines of the search bench (a `stop when time` every 10 ns, then `resume`) cost 1.2% more
Newton iterations at tt (98,402 against 97,239, run S8), because ngspice restarts its step after each stop.

The clean-clone run C8 of the change (commit 44bc338) took 77.4 minutes. Its bench costs are within 5% of
the table above, except the margin samples (98 core-minutes) and power_up (23), and they are the README's
Run cost table. pytest took 8.1 minutes against 2.0 in C7, because the write-select block bench
(benches/blocks/kompa_wsel_tb.sp, 860 simulated ns of the header, timing block and decoder) runs at tt
among the block tests. A shorter address sequence there is the first saving to take if the sign-off
nears 90 minutes.
