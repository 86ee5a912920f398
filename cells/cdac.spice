.subckt cdac_group bp bn busp busn vref ca cb q qn p1b p2bn p2bd avdd vss wi=1u wd=0.5u
* CODE SELECT
XM1 ca qn sel vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ sel = ca while q low: pass gate
XM2 ca q sel avdd sg13_hv_pmos w=1u l=0.4u ng=1  $ sel = ca while q low: pass gate
XM3 cb q sel vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ sel = cb while q high: pass gate
XM4 cb qn sel avdd sg13_hv_pmos w=1u l=0.4u ng=1  $ sel = cb while q high: pass gate
* SWITCH GATES
* inverters supplied from p2bd, the buffered p2b: gb = p2b & not sel, ga = p2b & not gb; a pmos cannot pull its
* output below its threshold when p2bd falls, so each gate has its own pull-down on p2bn
XM5 gb sel p2bd avdd sg13_hv_pmos w=1u l=0.4u ng=1  $ gb = not sel while p2b high
XM6 gb sel vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ gb = not sel
XM7 gb p2bn vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ gb low while p2b low
XM8 ga gb p2bd avdd sg13_hv_pmos w=1u l=0.4u ng=1  $ ga = not gb while p2b high
XM9 ga gb vss vss sg13_hv_nmos w=2u l=0.45u ng=1  $ 2x: ga falls early as gb rises (break before make)
XM10 ga p2bn vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ ga low while p2b low
* BOTTOM-PLATE SWITCHES
XM11 bp p1b busp vss sg13_hv_nmos w={wi} l=0.45u ng=1  $ P input switch, width scaled with the group
XM12 bn p1b busn vss sg13_hv_nmos w={wi} l=0.45u ng=1  $ N input switch, same as P
XM13 bp ga vref vss sg13_hv_nmos w={wd} l=0.45u ng=1  $ P to VREF: Ron*C about 2 ns for the group
XM14 bp gb vss vss sg13_hv_nmos w={wd} l=0.45u ng=1  $ P to VSS: same size as to VREF (equal injection)
XM15 bn gb vref vss sg13_hv_nmos w={wd} l=0.45u ng=1  $ N to VREF
XM16 bn ga vss vss sg13_hv_nmos w={wd} l=0.45u ng=1  $ N to VSS
.ends cdac_group

.subckt cdac inp inn vref topp topn p1b p2b ca5 ca4 ca3 ca2 ca1 ca0 cb5 cb4 cb3 cb2 cb1 cb0 q cal avdd vss
* CONTROL COMPLEMENTS
XM1 p2bn p2b vss vss sg13_hv_nmos w=1u l=0.45u ng=1  $ drives 12 pull-downs and the p2bd buffer
XM2 p2bn p2b avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1  $ drives 12 pull-downs and the p2bd buffer
* p2bd supplies the switch gates' charge, so p2b carries no more load than one inverter
XM3 p2bd p2bn vss vss sg13_hv_nmos w=2u l=0.45u ng=1  $ falls soon after p2bn rises: short fight with the pull-downs
XM4 p2bd p2bn avdd avdd sg13_hv_pmos w=4u l=0.4u ng=1  $ charges the switch gates of all six groups
XM5 qn q vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ q complement for the pass gates
XM6 qn q avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1  $ q complement for the pass gates
XM7 caln cal vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ cal complement: gates the input pin switches
XM8 caln cal avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1  $ cal complement
* INPUT PINS
* nmos with a 3.3 V gate passes 0-1.2 V
XM9 busp caln inp vss sg13_hv_nmos w=8u l=0.45u ng=2  $ about 150 ohm, small beside the 1 kohm source
XM10 busn caln inn vss sg13_hv_nmos w=8u l=0.45u ng=2  $ same as P
* CALIBRATION SHORT
* buses shorted and held near VREF/2; the divider draws current only while cal is high
XM11 busp cal busn vss sg13_hv_nmos w=2u l=0.45u ng=1  $ bus short
XM12 busp cal vmid vss sg13_hv_nmos w=2u l=0.45u ng=1  $ bus to the VREF/2 tap
XR1 vref vmid vss rhigh w=1u l=22u  $ about 30 kohm: 20 uA from VREF only while cal is high
XR2 vmid vfoot vss rhigh w=1u l=21.5u  $ shorter than XR1 by the foot switch resistance
XM13 vfoot cal vss vss sg13_hv_nmos w=2u l=0.45u ng=1  $ divider foot switch
* HALF-UNIT SHIFT
* half a unit a side whose bottom plate steps by VREF after every sample: the coarse thresholds sit half a unit below
* the fine grid (k = round) and the fine phase sees the same shift, so 0 V lies mid-interval and one calibration
* conversion serves every input near it; the calibration stores the shift with the offset
XM14 hp p1b vref vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ P half plate at VREF while sampling
XM15 hp p2bd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ P half plate at VSS with the array's plates, in p2b
XM16 hn p1b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ N half plate at VSS while sampling
XM17 hn p2bd vref vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ N half plate at VREF in p2b
XChp topp hp cap_cmim w=5.1u l=5.1u  $ 39 fF area + 0.9 fF edge: half a unit; its error is calibrated out
XChn topn hn cap_cmim w=5.1u l=5.1u  $ half a unit, N side
* GROUPS
* selected: P bottom plates to VREF and N to VSS, else the reverse; differential DAC = VREF (2D/32 - 1)
XG5 bp5 bn5 busp busn vref ca5 cb5 q qn p1b p2bn p2bd avdd vss cdac_group wi=4u wd=2u  $ 16 unit(s) per side
XG4 bp4 bn4 busp busn vref ca4 cb4 q qn p1b p2bn p2bd avdd vss cdac_group wi=2u wd=1u  $ 8 unit(s) per side
XG3 bp3 bn3 busp busn vref ca3 cb3 q qn p1b p2bn p2bd avdd vss cdac_group wi=1u wd=0.5u  $ 4 unit(s) per side
XG2 bp2 bn2 busp busn vref ca2 cb2 q qn p1b p2bn p2bd avdd vss cdac_group wi=0.5u wd=0.5u  $ 2 unit(s) per side
XG1 bp1 bn1 busp busn vref ca1 cb1 q qn p1b p2bn p2bd avdd vss cdac_group wi=0.5u wd=0.5u  $ 1 unit(s) per side
XG0 bp0 bn0 busp busn vref ca0 cb0 q qn p1b p2bn p2bd avdd vss cdac_group wi=0.5u wd=0.5u  $ 1 unit(s) per side
* UNIT CAPACITORS
* 78.8 fF area + 1.2 fF edge = 80 fF; each unit its own instance for its own mismatch draw
XCp5_0 topp bp5 cap_cmim w=7.25u l=7.25u
XCp5_1 topp bp5 cap_cmim w=7.25u l=7.25u
XCp5_2 topp bp5 cap_cmim w=7.25u l=7.25u
XCp5_3 topp bp5 cap_cmim w=7.25u l=7.25u
XCp5_4 topp bp5 cap_cmim w=7.25u l=7.25u
XCp5_5 topp bp5 cap_cmim w=7.25u l=7.25u
XCp5_6 topp bp5 cap_cmim w=7.25u l=7.25u
XCp5_7 topp bp5 cap_cmim w=7.25u l=7.25u
XCp5_8 topp bp5 cap_cmim w=7.25u l=7.25u
XCp5_9 topp bp5 cap_cmim w=7.25u l=7.25u
XCp5_10 topp bp5 cap_cmim w=7.25u l=7.25u
XCp5_11 topp bp5 cap_cmim w=7.25u l=7.25u
XCp5_12 topp bp5 cap_cmim w=7.25u l=7.25u
XCp5_13 topp bp5 cap_cmim w=7.25u l=7.25u
XCp5_14 topp bp5 cap_cmim w=7.25u l=7.25u
XCp5_15 topp bp5 cap_cmim w=7.25u l=7.25u
XCn5_0 topn bn5 cap_cmim w=7.25u l=7.25u
XCn5_1 topn bn5 cap_cmim w=7.25u l=7.25u
XCn5_2 topn bn5 cap_cmim w=7.25u l=7.25u
XCn5_3 topn bn5 cap_cmim w=7.25u l=7.25u
XCn5_4 topn bn5 cap_cmim w=7.25u l=7.25u
XCn5_5 topn bn5 cap_cmim w=7.25u l=7.25u
XCn5_6 topn bn5 cap_cmim w=7.25u l=7.25u
XCn5_7 topn bn5 cap_cmim w=7.25u l=7.25u
XCn5_8 topn bn5 cap_cmim w=7.25u l=7.25u
XCn5_9 topn bn5 cap_cmim w=7.25u l=7.25u
XCn5_10 topn bn5 cap_cmim w=7.25u l=7.25u
XCn5_11 topn bn5 cap_cmim w=7.25u l=7.25u
XCn5_12 topn bn5 cap_cmim w=7.25u l=7.25u
XCn5_13 topn bn5 cap_cmim w=7.25u l=7.25u
XCn5_14 topn bn5 cap_cmim w=7.25u l=7.25u
XCn5_15 topn bn5 cap_cmim w=7.25u l=7.25u
XCp4_0 topp bp4 cap_cmim w=7.25u l=7.25u
XCp4_1 topp bp4 cap_cmim w=7.25u l=7.25u
XCp4_2 topp bp4 cap_cmim w=7.25u l=7.25u
XCp4_3 topp bp4 cap_cmim w=7.25u l=7.25u
XCp4_4 topp bp4 cap_cmim w=7.25u l=7.25u
XCp4_5 topp bp4 cap_cmim w=7.25u l=7.25u
XCp4_6 topp bp4 cap_cmim w=7.25u l=7.25u
XCp4_7 topp bp4 cap_cmim w=7.25u l=7.25u
XCn4_0 topn bn4 cap_cmim w=7.25u l=7.25u
XCn4_1 topn bn4 cap_cmim w=7.25u l=7.25u
XCn4_2 topn bn4 cap_cmim w=7.25u l=7.25u
XCn4_3 topn bn4 cap_cmim w=7.25u l=7.25u
XCn4_4 topn bn4 cap_cmim w=7.25u l=7.25u
XCn4_5 topn bn4 cap_cmim w=7.25u l=7.25u
XCn4_6 topn bn4 cap_cmim w=7.25u l=7.25u
XCn4_7 topn bn4 cap_cmim w=7.25u l=7.25u
XCp3_0 topp bp3 cap_cmim w=7.25u l=7.25u
XCp3_1 topp bp3 cap_cmim w=7.25u l=7.25u
XCp3_2 topp bp3 cap_cmim w=7.25u l=7.25u
XCp3_3 topp bp3 cap_cmim w=7.25u l=7.25u
XCn3_0 topn bn3 cap_cmim w=7.25u l=7.25u
XCn3_1 topn bn3 cap_cmim w=7.25u l=7.25u
XCn3_2 topn bn3 cap_cmim w=7.25u l=7.25u
XCn3_3 topn bn3 cap_cmim w=7.25u l=7.25u
XCp2_0 topp bp2 cap_cmim w=7.25u l=7.25u
XCp2_1 topp bp2 cap_cmim w=7.25u l=7.25u
XCn2_0 topn bn2 cap_cmim w=7.25u l=7.25u
XCn2_1 topn bn2 cap_cmim w=7.25u l=7.25u
XCp1_0 topp bp1 cap_cmim w=7.25u l=7.25u
XCn1_0 topn bn1 cap_cmim w=7.25u l=7.25u
XCp0_0 topp bp0 cap_cmim w=7.25u l=7.25u
XCn0_0 topn bn0 cap_cmim w=7.25u l=7.25u
.ends cdac
