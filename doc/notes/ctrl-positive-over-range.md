# Controller: positive over-range read 31598, not 0x7fff

- Failed: the logic bench (Icarus, behavioural loop, 2026-12-21) converted +1.2, +1.25 and +1.4 V to 31598
  (k = 30, fine 11026) where full scale is 0x7fff; the negative side saturated to 0x8000 as it should.
- Cause: the cdac's half-unit shift puts the top of the fine range at +1.1625 V. There m = 1 and the code formula
  gives 32768 less the stored offset (about 1020 LSB of shift plus the loop's offset), so `code_r > 32767` is never
  true; past that input the loop overloads and the code sticks just under 31748.
- Fix: at k = 30 a conversion whose decisions are all 1 but at most the first (acc1 >= 149) is saturated to
  0x7fff. Inputs inside +-1.1 V never reach it: at +1.1 V m is about 0.72, some 108 decisions of 150. Logic
  bench: failures 0; the planted CoI fault still gives 415.
