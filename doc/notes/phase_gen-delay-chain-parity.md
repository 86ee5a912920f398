# phase_gen: delay-line parity

- Failed: first netlist gave ph1 pulses of ~4 ns at each rising edge and no p2t/sclk ordering; ph1 and ph2 were not complementary phases.
- Cause: the ph2 delay line had three inverters, so ph2d/ph2dd were the complement of ph2 and the ph1 NOR was gated by the wrong polarity.
- Fix: four inverters on the ph2 line (ph2db after three, ph2d after four), same parity as the ph1 line. Checked in benches/unit/phase_gen.sp.
- Superseded: phase_gen now decodes every phase from one delay line and has no non-overlap loop (note "Changes to the plan's ports and timing"); this note is about the first phase_gen.
