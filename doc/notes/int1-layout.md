# int1 layout: first cut

![int1 layout](../int1_layout.png)

Image written by `layout/int1_png.py` (`make layout`, then `klayout -zz -r layout/int1_png.py`; drawn layers only).

- What: `layout/int1.py` draws the ota1 core from the kit's PCells and places the Ci1 cell of `layout/int1_caps.py`
  above it, centred on the input pair's axis (x = 0). Bottom to top: Rz, CMFB capacitors, Cc, then the transistor
  rows (CMFB switches and clamps, sinks, cascodes and drivers, the ib mirror, PMOS cascodes and top sources, the
  input pair in two rows ABBAAB / BAABBA in its own well on tail, a shorted dummy at each row end), then Ci1.
- Every row sits in a tap ring on its rail (vss, avdd, tail). Between rows a channel of Metal3 tracks: strips go up
  on Metal2 to "up" tracks, gates go down to "down" tracks, so the two kinds of stubs never meet. Metal4 trunks at
  hand-set x (`TRUNK_X`) join a net's channels. The input gates, the pair's drains and y1 run between tracks of one
  net (tail, vss), so both sides see the same neighbours.
- The script checks its own metal for shorts between nets before it writes the GDS, and writes `build/gds/ota1.gds`
  (the core alone, for an LVS of the core) besides `build/gds/int1.gds`.
- Checks (`signoff run signoff/int1.toml -j 2`, 2026-12-20, extracted): DRC no violation, LVS 140 devices and 14
  ports match, area 35,304 um2, wiring 1,260.5 fF; the planted open (`tests/faults/int1_layout_open.patch`) fails LVS.

## First DRC run: 2,314 violations (ota1 core alone, `signoff run` on a scratch configuration, 2026-12-20)
- pSD.b (52): the PMOS PCells' own pSD, 0.18 um past each unit, left 0.24 um gaps between units 0.6 um apart.
  Fix: one pSD box over each PMOS row.
- M3.b (6): notches where 0.3 um tracks met 0.4 um via pads. Fix: tracks as wide as the pads (0.4 um).
- cont_drw_Offgrid (2,256): ring contacts and gate contacts at computed positions off the 5 nm grid. Fix: every
  coordinate snapped to 5 nm, unit origins too.
