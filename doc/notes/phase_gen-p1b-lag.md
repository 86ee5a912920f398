# phase_gen: p1b lag too short

- Failed: with L = 2 um delay inverters the p1b fall lagged the p1t fall by 3.3 ns at typ (spec 5-10 ns), and the ph2->ph1 gap was 4.7 ns.
- Cause: four 0.5/2 um inverter stages give ~0.8 ns each.
- Fix: L = 3 um in the first four stages of each line (delay ~ L^2): p1b lag 6.8 ns typ, 6.3 ns slow_cold, 7.6 ns fast_hot.
- Note: the hv devices are slowest at fast_hot (105 C mobility loss outweighs ff), so fast_hot does not give the shortest gaps here.
- Superseded: phase_gen now decodes every phase from one delay line and has no non-overlap loop (note "Changes to the plan's ports and timing"); this note is about the first phase_gen.
