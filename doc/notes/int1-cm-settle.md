# int1: output CM settling after en rises (open)

- Failed: settle_us = 4.0 at tt (limit 2 us): the output CM sampled at the phase ends stays > 1 mV from its final
  value until ~5 us (benches/unit/int1.sp).
- Cause (not yet isolated): the start-up transient (x1 precharged to vss, Miller caps to 1.2 V) leaves a CM charge
  error on the CMFB sense caps; the switched-capacitor refresh removes 0.4 of it per cycle.
- Next step: precharge x1 near its operating value, or a larger refresh/sense ratio; then re-run int1.sp.
