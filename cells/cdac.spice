* cdac: differential binary-grouped bottom-plate capacitor DAC, 32 units of 80 fF per side.
* Ports: inp, inn = analog inputs (0-1.2 V); vref = 1.2 V reference; topp, topn = top plates (PLUS of every P / N unit);
* p1b = bottom plates on the input buses; p2b = bottom plates on the DAC levels (p1b low); both low: float;
* ca5..ca0, cb5..cb0 = group enables (16, 8, 4, 2, 1, 1 units) used when q = 0 / q = 1; q = quantizer decision;
* cal = inputs open, buses shorted and held near VREF/2; avdd, vss = supplies. All controls AVDD logic.
* Selected group: P bottom to VREF, N bottom to VSS; else P to VSS, N to VREF: differential DAC = VREF*(2D/32-1).
.subckt cdac inp inn vref topp topn p1b p2b ca5 ca4 ca3 ca2 ca1 ca0 cb5 cb4 cb3 cb2 cb1 cb0 q cal avdd vss
* control buffers (inversions made here; inputs are AVDD logic)
XM1 p1bn p1b vss vss sg13_hv_nmos w=1u l=0.45u ng=1  $ p1b complement
XM2 p1bn p1b avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1  $ p1b complement
XM3 p1bi p1bn vss vss sg13_hv_nmos w=2u l=0.45u ng=1  $ drives the 12 input-switch gates
XM4 p1bi p1bn avdd avdd sg13_hv_pmos w=4u l=0.4u ng=1  $ drives the 12 input-switch gates
XM5 p2bn p2b vss vss sg13_hv_nmos w=1u l=0.45u ng=1  $ p2b complement: forces both DAC switches of every group off
XM6 p2bn p2b avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1  $ p2b complement: forces both DAC switches of every group off
XM7 qn q vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ q complement for the code select
XM8 qn q avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1  $ q complement for the code select
XM9 caln cal vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ cal complement: gates the input pin switches
XM10 caln cal avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1  $ cal complement: gates the input pin switches
* input pins to the buses (open while cal is high); nmos with a 3.3 V gate passes 0-1.2 V
XM11 busp caln inp vss sg13_hv_nmos w=8u l=0.45u ng=2  $ pin switch P: ~150 ohm, small beside the 1 kohm source
XM12 busn caln inn vss sg13_hv_nmos w=8u l=0.45u ng=2  $ pin switch N: same as P
* calibration: buses shorted and held near VREF/2; the divider draws current only while cal is high
XM13 busp cal busn vss sg13_hv_nmos w=2u l=0.45u ng=1  $ bus short while cal
XM14 busp cal vmid vss sg13_hv_nmos w=2u l=0.45u ng=1  $ bus to the VREF/2 tap while cal
XR1 vref vmid vss rhigh w=1u l=22u  $ ~30 kohm: 20 uA from VREF only while cal is high
XR2 vmid vfoot vss rhigh w=1u l=21.5u  $ ~28 kohm: shorter than XR1 by the foot switch resistance
XM15 vfoot cal vss vss sg13_hv_nmos w=2u l=0.45u ng=1  $ divider foot switch: no current while cal is low
* group 5: 16 unit(s) per side. sel = q ? cb5 : ca5; ga5: P to VREF and N to VSS; gb5: P to VSS and N to VREF
XM16 selb5 q ya_selb5 vss sg13_hv_nmos w=1u l=0.45u ng=1  $ selb5 = not(q&cb5 | qn&ca5): series nmos
XM17 ya_selb5 cb5 vss vss sg13_hv_nmos w=1u l=0.45u ng=1  $ selb5 = not(q&cb5 | qn&ca5): series nmos
XM18 selb5 qn yb_selb5 vss sg13_hv_nmos w=1u l=0.45u ng=1  $ selb5 = not(q&cb5 | qn&ca5): series nmos
XM19 yb_selb5 ca5 vss vss sg13_hv_nmos w=1u l=0.45u ng=1  $ selb5 = not(q&cb5 | qn&ca5): series nmos
XM20 yc_selb5 q avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1  $ selb5 = not(q&cb5 | qn&ca5): pmos
XM21 yc_selb5 cb5 avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1  $ selb5 = not(q&cb5 | qn&ca5): pmos
XM22 selb5 qn yc_selb5 avdd sg13_hv_pmos w=2u l=0.4u ng=1  $ selb5 = not(q&cb5 | qn&ca5): pmos
XM23 selb5 ca5 yc_selb5 avdd sg13_hv_pmos w=2u l=0.4u ng=1  $ selb5 = not(q&cb5 | qn&ca5): pmos
XM24 sel5 selb5 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ code select true
XM25 sel5 selb5 avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1  $ code select true
* break-before-make: each gate needs the other low (cross-coupled NOR3), both low while p2b is low
XM26 ga5 selb5 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ ga5 = sel & p2b & not gb5: parallel nmos
XM27 ga5 p2bn vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ ga5 = sel & p2b & not gb5: parallel nmos
XM28 ga5 gb5 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ ga5 = sel & p2b & not gb5: parallel nmos
XM29 y1_ga5 selb5 avdd avdd sg13_hv_pmos w=1.5u l=0.4u ng=1  $ ga5 = sel & p2b & not gb5: series pmos, 3x
XM30 y2_ga5 p2bn y1_ga5 avdd sg13_hv_pmos w=1.5u l=0.4u ng=1  $ ga5 = sel & p2b & not gb5: series pmos, 3x
XM31 ga5 gb5 y2_ga5 avdd sg13_hv_pmos w=1.5u l=0.4u ng=1  $ ga5 = sel & p2b & not gb5: series pmos, 3x
XM32 gb5 sel5 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ gb5 = not sel & p2b & not ga5: parallel nmos
XM33 gb5 p2bn vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ gb5 = not sel & p2b & not ga5: parallel nmos
XM34 gb5 ga5 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ gb5 = not sel & p2b & not ga5: parallel nmos
XM35 y1_gb5 sel5 avdd avdd sg13_hv_pmos w=1.5u l=0.4u ng=1  $ gb5 = not sel & p2b & not ga5: series pmos, 3x
XM36 y2_gb5 p2bn y1_gb5 avdd sg13_hv_pmos w=1.5u l=0.4u ng=1  $ gb5 = not sel & p2b & not ga5: series pmos, 3x
XM37 gb5 ga5 y2_gb5 avdd sg13_hv_pmos w=1.5u l=0.4u ng=1  $ gb5 = not sel & p2b & not ga5: series pmos, 3x
XM38 bp5 p1bi busp vss sg13_hv_nmos w=4u l=0.45u ng=1  $ P input switch, width scaled with the 16-unit load
XM39 bn5 p1bi busn vss sg13_hv_nmos w=4u l=0.45u ng=1  $ N input switch, same as P
XM40 bp5 ga5 vref vss sg13_hv_nmos w=2u l=0.45u ng=1  $ P to VREF: Ron*C ~ 2 ns for 16 unit(s)
XM41 bp5 gb5 vss vss sg13_hv_nmos w=2u l=0.45u ng=1  $ P to VSS: same size as the VREF switch (equal injection P/N)
XM42 bn5 gb5 vref vss sg13_hv_nmos w=2u l=0.45u ng=1  $ N to VREF: same as P to VREF
XM43 bn5 ga5 vss vss sg13_hv_nmos w=2u l=0.45u ng=1  $ N to VSS: same as P to VSS
XCp5_0 topp bp5 cap_cmim w=7.25u l=7.25u  $ unit: 78.8 fF area + 1.2 fF edge = 80 fF
XCp5_1 topp bp5 cap_cmim w=7.25u l=7.25u  $ unit: 78.8 fF area + 1.2 fF edge = 80 fF
XCp5_2 topp bp5 cap_cmim w=7.25u l=7.25u  $ unit: 78.8 fF area + 1.2 fF edge = 80 fF
XCp5_3 topp bp5 cap_cmim w=7.25u l=7.25u  $ unit: 78.8 fF area + 1.2 fF edge = 80 fF
XCp5_4 topp bp5 cap_cmim w=7.25u l=7.25u  $ unit: 78.8 fF area + 1.2 fF edge = 80 fF
XCp5_5 topp bp5 cap_cmim w=7.25u l=7.25u  $ unit: 78.8 fF area + 1.2 fF edge = 80 fF
XCp5_6 topp bp5 cap_cmim w=7.25u l=7.25u  $ unit: 78.8 fF area + 1.2 fF edge = 80 fF
XCp5_7 topp bp5 cap_cmim w=7.25u l=7.25u  $ unit: 78.8 fF area + 1.2 fF edge = 80 fF
XCp5_8 topp bp5 cap_cmim w=7.25u l=7.25u  $ unit: 78.8 fF area + 1.2 fF edge = 80 fF
XCp5_9 topp bp5 cap_cmim w=7.25u l=7.25u  $ unit: 78.8 fF area + 1.2 fF edge = 80 fF
XCp5_10 topp bp5 cap_cmim w=7.25u l=7.25u  $ unit: 78.8 fF area + 1.2 fF edge = 80 fF
XCp5_11 topp bp5 cap_cmim w=7.25u l=7.25u  $ unit: 78.8 fF area + 1.2 fF edge = 80 fF
XCp5_12 topp bp5 cap_cmim w=7.25u l=7.25u  $ unit: 78.8 fF area + 1.2 fF edge = 80 fF
XCp5_13 topp bp5 cap_cmim w=7.25u l=7.25u  $ unit: 78.8 fF area + 1.2 fF edge = 80 fF
XCp5_14 topp bp5 cap_cmim w=7.25u l=7.25u  $ unit: 78.8 fF area + 1.2 fF edge = 80 fF
XCp5_15 topp bp5 cap_cmim w=7.25u l=7.25u  $ unit: 78.8 fF area + 1.2 fF edge = 80 fF
XCn5_0 topn bn5 cap_cmim w=7.25u l=7.25u  $ unit, N side
XCn5_1 topn bn5 cap_cmim w=7.25u l=7.25u  $ unit, N side
XCn5_2 topn bn5 cap_cmim w=7.25u l=7.25u  $ unit, N side
XCn5_3 topn bn5 cap_cmim w=7.25u l=7.25u  $ unit, N side
XCn5_4 topn bn5 cap_cmim w=7.25u l=7.25u  $ unit, N side
XCn5_5 topn bn5 cap_cmim w=7.25u l=7.25u  $ unit, N side
XCn5_6 topn bn5 cap_cmim w=7.25u l=7.25u  $ unit, N side
XCn5_7 topn bn5 cap_cmim w=7.25u l=7.25u  $ unit, N side
XCn5_8 topn bn5 cap_cmim w=7.25u l=7.25u  $ unit, N side
XCn5_9 topn bn5 cap_cmim w=7.25u l=7.25u  $ unit, N side
XCn5_10 topn bn5 cap_cmim w=7.25u l=7.25u  $ unit, N side
XCn5_11 topn bn5 cap_cmim w=7.25u l=7.25u  $ unit, N side
XCn5_12 topn bn5 cap_cmim w=7.25u l=7.25u  $ unit, N side
XCn5_13 topn bn5 cap_cmim w=7.25u l=7.25u  $ unit, N side
XCn5_14 topn bn5 cap_cmim w=7.25u l=7.25u  $ unit, N side
XCn5_15 topn bn5 cap_cmim w=7.25u l=7.25u  $ unit, N side
* group 4: 8 unit(s) per side. sel = q ? cb4 : ca4; ga4: P to VREF and N to VSS; gb4: P to VSS and N to VREF
XM44 selb4 q ya_selb4 vss sg13_hv_nmos w=1u l=0.45u ng=1  $ selb4 = not(q&cb4 | qn&ca4): series nmos
XM45 ya_selb4 cb4 vss vss sg13_hv_nmos w=1u l=0.45u ng=1  $ selb4 = not(q&cb4 | qn&ca4): series nmos
XM46 selb4 qn yb_selb4 vss sg13_hv_nmos w=1u l=0.45u ng=1  $ selb4 = not(q&cb4 | qn&ca4): series nmos
XM47 yb_selb4 ca4 vss vss sg13_hv_nmos w=1u l=0.45u ng=1  $ selb4 = not(q&cb4 | qn&ca4): series nmos
XM48 yc_selb4 q avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1  $ selb4 = not(q&cb4 | qn&ca4): pmos
XM49 yc_selb4 cb4 avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1  $ selb4 = not(q&cb4 | qn&ca4): pmos
XM50 selb4 qn yc_selb4 avdd sg13_hv_pmos w=2u l=0.4u ng=1  $ selb4 = not(q&cb4 | qn&ca4): pmos
XM51 selb4 ca4 yc_selb4 avdd sg13_hv_pmos w=2u l=0.4u ng=1  $ selb4 = not(q&cb4 | qn&ca4): pmos
XM52 sel4 selb4 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ code select true
XM53 sel4 selb4 avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1  $ code select true
* break-before-make: each gate needs the other low (cross-coupled NOR3), both low while p2b is low
XM54 ga4 selb4 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ ga4 = sel & p2b & not gb4: parallel nmos
XM55 ga4 p2bn vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ ga4 = sel & p2b & not gb4: parallel nmos
XM56 ga4 gb4 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ ga4 = sel & p2b & not gb4: parallel nmos
XM57 y1_ga4 selb4 avdd avdd sg13_hv_pmos w=1.5u l=0.4u ng=1  $ ga4 = sel & p2b & not gb4: series pmos, 3x
XM58 y2_ga4 p2bn y1_ga4 avdd sg13_hv_pmos w=1.5u l=0.4u ng=1  $ ga4 = sel & p2b & not gb4: series pmos, 3x
XM59 ga4 gb4 y2_ga4 avdd sg13_hv_pmos w=1.5u l=0.4u ng=1  $ ga4 = sel & p2b & not gb4: series pmos, 3x
XM60 gb4 sel4 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ gb4 = not sel & p2b & not ga4: parallel nmos
XM61 gb4 p2bn vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ gb4 = not sel & p2b & not ga4: parallel nmos
XM62 gb4 ga4 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ gb4 = not sel & p2b & not ga4: parallel nmos
XM63 y1_gb4 sel4 avdd avdd sg13_hv_pmos w=1.5u l=0.4u ng=1  $ gb4 = not sel & p2b & not ga4: series pmos, 3x
XM64 y2_gb4 p2bn y1_gb4 avdd sg13_hv_pmos w=1.5u l=0.4u ng=1  $ gb4 = not sel & p2b & not ga4: series pmos, 3x
XM65 gb4 ga4 y2_gb4 avdd sg13_hv_pmos w=1.5u l=0.4u ng=1  $ gb4 = not sel & p2b & not ga4: series pmos, 3x
XM66 bp4 p1bi busp vss sg13_hv_nmos w=2u l=0.45u ng=1  $ P input switch, width scaled with the 8-unit load
XM67 bn4 p1bi busn vss sg13_hv_nmos w=2u l=0.45u ng=1  $ N input switch, same as P
XM68 bp4 ga4 vref vss sg13_hv_nmos w=1u l=0.45u ng=1  $ P to VREF: Ron*C ~ 2 ns for 8 unit(s)
XM69 bp4 gb4 vss vss sg13_hv_nmos w=1u l=0.45u ng=1  $ P to VSS: same size as the VREF switch (equal injection P/N)
XM70 bn4 gb4 vref vss sg13_hv_nmos w=1u l=0.45u ng=1  $ N to VREF: same as P to VREF
XM71 bn4 ga4 vss vss sg13_hv_nmos w=1u l=0.45u ng=1  $ N to VSS: same as P to VSS
XCp4_0 topp bp4 cap_cmim w=7.25u l=7.25u  $ unit: 78.8 fF area + 1.2 fF edge = 80 fF
XCp4_1 topp bp4 cap_cmim w=7.25u l=7.25u  $ unit: 78.8 fF area + 1.2 fF edge = 80 fF
XCp4_2 topp bp4 cap_cmim w=7.25u l=7.25u  $ unit: 78.8 fF area + 1.2 fF edge = 80 fF
XCp4_3 topp bp4 cap_cmim w=7.25u l=7.25u  $ unit: 78.8 fF area + 1.2 fF edge = 80 fF
XCp4_4 topp bp4 cap_cmim w=7.25u l=7.25u  $ unit: 78.8 fF area + 1.2 fF edge = 80 fF
XCp4_5 topp bp4 cap_cmim w=7.25u l=7.25u  $ unit: 78.8 fF area + 1.2 fF edge = 80 fF
XCp4_6 topp bp4 cap_cmim w=7.25u l=7.25u  $ unit: 78.8 fF area + 1.2 fF edge = 80 fF
XCp4_7 topp bp4 cap_cmim w=7.25u l=7.25u  $ unit: 78.8 fF area + 1.2 fF edge = 80 fF
XCn4_0 topn bn4 cap_cmim w=7.25u l=7.25u  $ unit, N side
XCn4_1 topn bn4 cap_cmim w=7.25u l=7.25u  $ unit, N side
XCn4_2 topn bn4 cap_cmim w=7.25u l=7.25u  $ unit, N side
XCn4_3 topn bn4 cap_cmim w=7.25u l=7.25u  $ unit, N side
XCn4_4 topn bn4 cap_cmim w=7.25u l=7.25u  $ unit, N side
XCn4_5 topn bn4 cap_cmim w=7.25u l=7.25u  $ unit, N side
XCn4_6 topn bn4 cap_cmim w=7.25u l=7.25u  $ unit, N side
XCn4_7 topn bn4 cap_cmim w=7.25u l=7.25u  $ unit, N side
* group 3: 4 unit(s) per side. sel = q ? cb3 : ca3; ga3: P to VREF and N to VSS; gb3: P to VSS and N to VREF
XM72 selb3 q ya_selb3 vss sg13_hv_nmos w=1u l=0.45u ng=1  $ selb3 = not(q&cb3 | qn&ca3): series nmos
XM73 ya_selb3 cb3 vss vss sg13_hv_nmos w=1u l=0.45u ng=1  $ selb3 = not(q&cb3 | qn&ca3): series nmos
XM74 selb3 qn yb_selb3 vss sg13_hv_nmos w=1u l=0.45u ng=1  $ selb3 = not(q&cb3 | qn&ca3): series nmos
XM75 yb_selb3 ca3 vss vss sg13_hv_nmos w=1u l=0.45u ng=1  $ selb3 = not(q&cb3 | qn&ca3): series nmos
XM76 yc_selb3 q avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1  $ selb3 = not(q&cb3 | qn&ca3): pmos
XM77 yc_selb3 cb3 avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1  $ selb3 = not(q&cb3 | qn&ca3): pmos
XM78 selb3 qn yc_selb3 avdd sg13_hv_pmos w=2u l=0.4u ng=1  $ selb3 = not(q&cb3 | qn&ca3): pmos
XM79 selb3 ca3 yc_selb3 avdd sg13_hv_pmos w=2u l=0.4u ng=1  $ selb3 = not(q&cb3 | qn&ca3): pmos
XM80 sel3 selb3 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ code select true
XM81 sel3 selb3 avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1  $ code select true
* break-before-make: each gate needs the other low (cross-coupled NOR3), both low while p2b is low
XM82 ga3 selb3 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ ga3 = sel & p2b & not gb3: parallel nmos
XM83 ga3 p2bn vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ ga3 = sel & p2b & not gb3: parallel nmos
XM84 ga3 gb3 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ ga3 = sel & p2b & not gb3: parallel nmos
XM85 y1_ga3 selb3 avdd avdd sg13_hv_pmos w=1.5u l=0.4u ng=1  $ ga3 = sel & p2b & not gb3: series pmos, 3x
XM86 y2_ga3 p2bn y1_ga3 avdd sg13_hv_pmos w=1.5u l=0.4u ng=1  $ ga3 = sel & p2b & not gb3: series pmos, 3x
XM87 ga3 gb3 y2_ga3 avdd sg13_hv_pmos w=1.5u l=0.4u ng=1  $ ga3 = sel & p2b & not gb3: series pmos, 3x
XM88 gb3 sel3 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ gb3 = not sel & p2b & not ga3: parallel nmos
XM89 gb3 p2bn vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ gb3 = not sel & p2b & not ga3: parallel nmos
XM90 gb3 ga3 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ gb3 = not sel & p2b & not ga3: parallel nmos
XM91 y1_gb3 sel3 avdd avdd sg13_hv_pmos w=1.5u l=0.4u ng=1  $ gb3 = not sel & p2b & not ga3: series pmos, 3x
XM92 y2_gb3 p2bn y1_gb3 avdd sg13_hv_pmos w=1.5u l=0.4u ng=1  $ gb3 = not sel & p2b & not ga3: series pmos, 3x
XM93 gb3 ga3 y2_gb3 avdd sg13_hv_pmos w=1.5u l=0.4u ng=1  $ gb3 = not sel & p2b & not ga3: series pmos, 3x
XM94 bp3 p1bi busp vss sg13_hv_nmos w=1u l=0.45u ng=1  $ P input switch, width scaled with the 4-unit load
XM95 bn3 p1bi busn vss sg13_hv_nmos w=1u l=0.45u ng=1  $ N input switch, same as P
XM96 bp3 ga3 vref vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ P to VREF: Ron*C ~ 2 ns for 4 unit(s)
XM97 bp3 gb3 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ P to VSS: same size as the VREF switch (equal injection P/N)
XM98 bn3 gb3 vref vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ N to VREF: same as P to VREF
XM99 bn3 ga3 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ N to VSS: same as P to VSS
XCp3_0 topp bp3 cap_cmim w=7.25u l=7.25u  $ unit: 78.8 fF area + 1.2 fF edge = 80 fF
XCp3_1 topp bp3 cap_cmim w=7.25u l=7.25u  $ unit: 78.8 fF area + 1.2 fF edge = 80 fF
XCp3_2 topp bp3 cap_cmim w=7.25u l=7.25u  $ unit: 78.8 fF area + 1.2 fF edge = 80 fF
XCp3_3 topp bp3 cap_cmim w=7.25u l=7.25u  $ unit: 78.8 fF area + 1.2 fF edge = 80 fF
XCn3_0 topn bn3 cap_cmim w=7.25u l=7.25u  $ unit, N side
XCn3_1 topn bn3 cap_cmim w=7.25u l=7.25u  $ unit, N side
XCn3_2 topn bn3 cap_cmim w=7.25u l=7.25u  $ unit, N side
XCn3_3 topn bn3 cap_cmim w=7.25u l=7.25u  $ unit, N side
* group 2: 2 unit(s) per side. sel = q ? cb2 : ca2; ga2: P to VREF and N to VSS; gb2: P to VSS and N to VREF
XM100 selb2 q ya_selb2 vss sg13_hv_nmos w=1u l=0.45u ng=1  $ selb2 = not(q&cb2 | qn&ca2): series nmos
XM101 ya_selb2 cb2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1  $ selb2 = not(q&cb2 | qn&ca2): series nmos
XM102 selb2 qn yb_selb2 vss sg13_hv_nmos w=1u l=0.45u ng=1  $ selb2 = not(q&cb2 | qn&ca2): series nmos
XM103 yb_selb2 ca2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1  $ selb2 = not(q&cb2 | qn&ca2): series nmos
XM104 yc_selb2 q avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1  $ selb2 = not(q&cb2 | qn&ca2): pmos
XM105 yc_selb2 cb2 avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1  $ selb2 = not(q&cb2 | qn&ca2): pmos
XM106 selb2 qn yc_selb2 avdd sg13_hv_pmos w=2u l=0.4u ng=1  $ selb2 = not(q&cb2 | qn&ca2): pmos
XM107 selb2 ca2 yc_selb2 avdd sg13_hv_pmos w=2u l=0.4u ng=1  $ selb2 = not(q&cb2 | qn&ca2): pmos
XM108 sel2 selb2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ code select true
XM109 sel2 selb2 avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1  $ code select true
* break-before-make: each gate needs the other low (cross-coupled NOR3), both low while p2b is low
XM110 ga2 selb2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ ga2 = sel & p2b & not gb2: parallel nmos
XM111 ga2 p2bn vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ ga2 = sel & p2b & not gb2: parallel nmos
XM112 ga2 gb2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ ga2 = sel & p2b & not gb2: parallel nmos
XM113 y1_ga2 selb2 avdd avdd sg13_hv_pmos w=1.5u l=0.4u ng=1  $ ga2 = sel & p2b & not gb2: series pmos, 3x
XM114 y2_ga2 p2bn y1_ga2 avdd sg13_hv_pmos w=1.5u l=0.4u ng=1  $ ga2 = sel & p2b & not gb2: series pmos, 3x
XM115 ga2 gb2 y2_ga2 avdd sg13_hv_pmos w=1.5u l=0.4u ng=1  $ ga2 = sel & p2b & not gb2: series pmos, 3x
XM116 gb2 sel2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ gb2 = not sel & p2b & not ga2: parallel nmos
XM117 gb2 p2bn vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ gb2 = not sel & p2b & not ga2: parallel nmos
XM118 gb2 ga2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ gb2 = not sel & p2b & not ga2: parallel nmos
XM119 y1_gb2 sel2 avdd avdd sg13_hv_pmos w=1.5u l=0.4u ng=1  $ gb2 = not sel & p2b & not ga2: series pmos, 3x
XM120 y2_gb2 p2bn y1_gb2 avdd sg13_hv_pmos w=1.5u l=0.4u ng=1  $ gb2 = not sel & p2b & not ga2: series pmos, 3x
XM121 gb2 ga2 y2_gb2 avdd sg13_hv_pmos w=1.5u l=0.4u ng=1  $ gb2 = not sel & p2b & not ga2: series pmos, 3x
XM122 bp2 p1bi busp vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ P input switch, width scaled with the 2-unit load
XM123 bn2 p1bi busn vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ N input switch, same as P
XM124 bp2 ga2 vref vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ P to VREF: Ron*C ~ 2 ns for 2 unit(s)
XM125 bp2 gb2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ P to VSS: same size as the VREF switch (equal injection P/N)
XM126 bn2 gb2 vref vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ N to VREF: same as P to VREF
XM127 bn2 ga2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ N to VSS: same as P to VSS
XCp2_0 topp bp2 cap_cmim w=7.25u l=7.25u  $ unit: 78.8 fF area + 1.2 fF edge = 80 fF
XCp2_1 topp bp2 cap_cmim w=7.25u l=7.25u  $ unit: 78.8 fF area + 1.2 fF edge = 80 fF
XCn2_0 topn bn2 cap_cmim w=7.25u l=7.25u  $ unit, N side
XCn2_1 topn bn2 cap_cmim w=7.25u l=7.25u  $ unit, N side
* group 1: 1 unit(s) per side. sel = q ? cb1 : ca1; ga1: P to VREF and N to VSS; gb1: P to VSS and N to VREF
XM128 selb1 q ya_selb1 vss sg13_hv_nmos w=1u l=0.45u ng=1  $ selb1 = not(q&cb1 | qn&ca1): series nmos
XM129 ya_selb1 cb1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1  $ selb1 = not(q&cb1 | qn&ca1): series nmos
XM130 selb1 qn yb_selb1 vss sg13_hv_nmos w=1u l=0.45u ng=1  $ selb1 = not(q&cb1 | qn&ca1): series nmos
XM131 yb_selb1 ca1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1  $ selb1 = not(q&cb1 | qn&ca1): series nmos
XM132 yc_selb1 q avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1  $ selb1 = not(q&cb1 | qn&ca1): pmos
XM133 yc_selb1 cb1 avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1  $ selb1 = not(q&cb1 | qn&ca1): pmos
XM134 selb1 qn yc_selb1 avdd sg13_hv_pmos w=2u l=0.4u ng=1  $ selb1 = not(q&cb1 | qn&ca1): pmos
XM135 selb1 ca1 yc_selb1 avdd sg13_hv_pmos w=2u l=0.4u ng=1  $ selb1 = not(q&cb1 | qn&ca1): pmos
XM136 sel1 selb1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ code select true
XM137 sel1 selb1 avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1  $ code select true
* break-before-make: each gate needs the other low (cross-coupled NOR3), both low while p2b is low
XM138 ga1 selb1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ ga1 = sel & p2b & not gb1: parallel nmos
XM139 ga1 p2bn vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ ga1 = sel & p2b & not gb1: parallel nmos
XM140 ga1 gb1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ ga1 = sel & p2b & not gb1: parallel nmos
XM141 y1_ga1 selb1 avdd avdd sg13_hv_pmos w=1.5u l=0.4u ng=1  $ ga1 = sel & p2b & not gb1: series pmos, 3x
XM142 y2_ga1 p2bn y1_ga1 avdd sg13_hv_pmos w=1.5u l=0.4u ng=1  $ ga1 = sel & p2b & not gb1: series pmos, 3x
XM143 ga1 gb1 y2_ga1 avdd sg13_hv_pmos w=1.5u l=0.4u ng=1  $ ga1 = sel & p2b & not gb1: series pmos, 3x
XM144 gb1 sel1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ gb1 = not sel & p2b & not ga1: parallel nmos
XM145 gb1 p2bn vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ gb1 = not sel & p2b & not ga1: parallel nmos
XM146 gb1 ga1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ gb1 = not sel & p2b & not ga1: parallel nmos
XM147 y1_gb1 sel1 avdd avdd sg13_hv_pmos w=1.5u l=0.4u ng=1  $ gb1 = not sel & p2b & not ga1: series pmos, 3x
XM148 y2_gb1 p2bn y1_gb1 avdd sg13_hv_pmos w=1.5u l=0.4u ng=1  $ gb1 = not sel & p2b & not ga1: series pmos, 3x
XM149 gb1 ga1 y2_gb1 avdd sg13_hv_pmos w=1.5u l=0.4u ng=1  $ gb1 = not sel & p2b & not ga1: series pmos, 3x
XM150 bp1 p1bi busp vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ P input switch, width scaled with the 1-unit load
XM151 bn1 p1bi busn vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ N input switch, same as P
XM152 bp1 ga1 vref vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ P to VREF: Ron*C ~ 2 ns for 1 unit(s)
XM153 bp1 gb1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ P to VSS: same size as the VREF switch (equal injection P/N)
XM154 bn1 gb1 vref vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ N to VREF: same as P to VREF
XM155 bn1 ga1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ N to VSS: same as P to VSS
XCp1_0 topp bp1 cap_cmim w=7.25u l=7.25u  $ unit: 78.8 fF area + 1.2 fF edge = 80 fF
XCn1_0 topn bn1 cap_cmim w=7.25u l=7.25u  $ unit, N side
* group 0: 1 unit(s) per side. sel = q ? cb0 : ca0; ga0: P to VREF and N to VSS; gb0: P to VSS and N to VREF
XM156 selb0 q ya_selb0 vss sg13_hv_nmos w=1u l=0.45u ng=1  $ selb0 = not(q&cb0 | qn&ca0): series nmos
XM157 ya_selb0 cb0 vss vss sg13_hv_nmos w=1u l=0.45u ng=1  $ selb0 = not(q&cb0 | qn&ca0): series nmos
XM158 selb0 qn yb_selb0 vss sg13_hv_nmos w=1u l=0.45u ng=1  $ selb0 = not(q&cb0 | qn&ca0): series nmos
XM159 yb_selb0 ca0 vss vss sg13_hv_nmos w=1u l=0.45u ng=1  $ selb0 = not(q&cb0 | qn&ca0): series nmos
XM160 yc_selb0 q avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1  $ selb0 = not(q&cb0 | qn&ca0): pmos
XM161 yc_selb0 cb0 avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1  $ selb0 = not(q&cb0 | qn&ca0): pmos
XM162 selb0 qn yc_selb0 avdd sg13_hv_pmos w=2u l=0.4u ng=1  $ selb0 = not(q&cb0 | qn&ca0): pmos
XM163 selb0 ca0 yc_selb0 avdd sg13_hv_pmos w=2u l=0.4u ng=1  $ selb0 = not(q&cb0 | qn&ca0): pmos
XM164 sel0 selb0 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ code select true
XM165 sel0 selb0 avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1  $ code select true
* break-before-make: each gate needs the other low (cross-coupled NOR3), both low while p2b is low
XM166 ga0 selb0 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ ga0 = sel & p2b & not gb0: parallel nmos
XM167 ga0 p2bn vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ ga0 = sel & p2b & not gb0: parallel nmos
XM168 ga0 gb0 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ ga0 = sel & p2b & not gb0: parallel nmos
XM169 y1_ga0 selb0 avdd avdd sg13_hv_pmos w=1.5u l=0.4u ng=1  $ ga0 = sel & p2b & not gb0: series pmos, 3x
XM170 y2_ga0 p2bn y1_ga0 avdd sg13_hv_pmos w=1.5u l=0.4u ng=1  $ ga0 = sel & p2b & not gb0: series pmos, 3x
XM171 ga0 gb0 y2_ga0 avdd sg13_hv_pmos w=1.5u l=0.4u ng=1  $ ga0 = sel & p2b & not gb0: series pmos, 3x
XM172 gb0 sel0 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ gb0 = not sel & p2b & not ga0: parallel nmos
XM173 gb0 p2bn vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ gb0 = not sel & p2b & not ga0: parallel nmos
XM174 gb0 ga0 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ gb0 = not sel & p2b & not ga0: parallel nmos
XM175 y1_gb0 sel0 avdd avdd sg13_hv_pmos w=1.5u l=0.4u ng=1  $ gb0 = not sel & p2b & not ga0: series pmos, 3x
XM176 y2_gb0 p2bn y1_gb0 avdd sg13_hv_pmos w=1.5u l=0.4u ng=1  $ gb0 = not sel & p2b & not ga0: series pmos, 3x
XM177 gb0 ga0 y2_gb0 avdd sg13_hv_pmos w=1.5u l=0.4u ng=1  $ gb0 = not sel & p2b & not ga0: series pmos, 3x
XM178 bp0 p1bi busp vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ P input switch, width scaled with the 1-unit load
XM179 bn0 p1bi busn vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ N input switch, same as P
XM180 bp0 ga0 vref vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ P to VREF: Ron*C ~ 2 ns for 1 unit(s)
XM181 bp0 gb0 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ P to VSS: same size as the VREF switch (equal injection P/N)
XM182 bn0 gb0 vref vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ N to VREF: same as P to VREF
XM183 bn0 ga0 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ N to VSS: same as P to VSS
XCp0_0 topp bp0 cap_cmim w=7.25u l=7.25u  $ unit: 78.8 fF area + 1.2 fF edge = 80 fF
XCn0_0 topn bn0 cap_cmim w=7.25u l=7.25u  $ unit, N side
.ends cdac
