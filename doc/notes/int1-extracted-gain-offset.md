# int1 extracted: gain 0.990 and 100 uV per cycle

- Seen: the drawn int1 integrates +40 mV as 39.74 mV and -60 mV as -59.36 mV (benches/int1_gain.sp, signoff run
  signoff/int1.toml, 2026-12-20, extracted): gain 0.99096 at typ, 0.99177 at slow_cold, 0.98997 at fast_hot, and
  an offset of 99.7, 83.4 and 119.5 uV per cycle. The schematic gives 0.99999 and 0.04 uV (same bench, --schematic).
- Runs on the extracted netlist with parasitic capacitors taken out by hand (ngspice on a copy of the run folder, typ):
  none: gain 1.00000, 0.04 uV; only those on gn and gp: gain 0.99099, 0.10 uV; all but those on gn and gp:
  gain 0.99997, 100.6 uV; only those on topp, topn, p1t, p2t and rst: 0.99997, 100.4 uV.
- Cause of the gain: 26.1 fF from gn to outp (gp to outn the same) sits across Ci1 (2.56 pF), less 3.4 fF from gn to
  outn: Ci1 is 0.9 % larger. None of it is in the ota1 core (its extraction alone has no inn-outp capacitor). Magic
  gives one cmim unit 0.38 fF between its plates besides the device (one unit drawn alone), 12 fF a side over 32
  units; the rest is in the Ci1 cell's wiring.
- Cause of the offset: in the Ci1 cell p2t couples 0.46 fF into topp and 0.30 fF into topn, p1t 0.42 and 0.19 fF;
  the P side's gate lines run straight up on Metal2, the N side's across on a Metal3 track. Each p2t edge then leaves
  a differential charge on the top plates.
- Effect: the gain stays within the row's 2 % (int1_gain). The offset is systematic and the start-up calibration
  takes it out; it adds to the raw offset.
- Fix (not done; the Ci1 cell is `layout/int1_caps.py`): mirror the gate lines of the P and N switches, and keep the
  output straps and buses away from the virtual-ground straps.
