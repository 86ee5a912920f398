* ota1: fully differential Miller two-stage OTA for the first integrator of rouse-zoom.
* Stage 1: PMOS-input folded cascode (input CM 1.2 V). Stage 2: NMOS common source, PMOS current-source load.
* Miller compensation Cc with series rppd nulling resistor. Switched-capacitor CMFB senses outp/outn against vcm
* with an NMOS pair; its PMOS mirror sets the stage-1 top currents. Every bias is derived from the diode XMPB on ib
* (10 uA sunk by the bias block). en low: all branches off, outputs and CMFB node held at vcm, so every CMFB
* capacitor is precharged to its operating charge (~0 V, since the CMFB reference is vcm itself); this needs vcm
* only, not the bias current. Two refresh-cap pairs (one refreshed in ph1 and applied in ph2, the other the
* reverse) remove 2/3 of any CM charge error at every phase, so the CM loop settles within ~1 us of en rising.
* Start-up: the stage-2 driver gates are held at vcm (not vss) and the drivers' sources open while en is low, so at
* en rising the outputs dip instead of rising to ~2.2 V (in reset the inputs follow them; at ss, 3.0 V, -40 C the
* input-pair tail then had 40 mV across it and the first stage stalled for ~0.4 us).
* Ports: inp inn (inputs), outp outn (outputs, outp rises with inp), vcm (1.2 V reference and CM target),
*        ib (bias current flows out of this pin), en (AVDD logic, high = on), ph1 ph2 (AVDD non-overlapping clocks),
*        avdd vss.
.subckt ota1 inp inn outp outn vcm ib en ph1 ph2 avdd vss
* enable inverter
XMIp enb en avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1 $ logic only
XMIn enb en vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ logic only
XMDp end enb avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1 $ en delayed by two inverters: drivers connect after the
XMDn end enb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ en-low clamps (gate enb) have opened
* ---- bias (all from ib: 10 uA) ----
XMPB ib ib avdd avdd sg13_hv_pmos w=10u l=2u ng=2 $ reference diode, unit 10u/2u per 10 uA
XMPB1 vbn ib avdd avdd sg13_hv_pmos w=5u l=2u ng=1 $ 5 uA into the NMOS reference diode
XMNB vbn vbn vss vss sg13_hv_nmos w=5u l=2u ng=1 $ NMOS unit 5u/2u per 5 uA, same density as the sinks
XMPB2 vbnc ib avdd avdd sg13_hv_pmos w=5u l=2u ng=1 $ 5 uA for the NMOS cascode bias
XMNBC vbnc vbnc vss vss sg13_hv_nmos w=1u l=2u ng=1 $ narrow diode: vbnc ~ Vgs(cascode) + 0.3 V keeps sinks saturated
XMNB3 vbpc vbn vss vss sg13_hv_nmos w=5u l=2u ng=1 $ 5 uA for the PMOS cascode bias
XMPBC vbpc vbpc avdd avdd sg13_hv_pmos w=1u l=4u ng=1 $ long diode: vbpc ~ avdd - Vsg(cascode) - 0.4 V
* ---- stage 1 ----
XMT tail ib avdd avdd sg13_hv_pmos w=30u l=2u ng=6 $ 30 uA tail (3 units)
XM1p fp inp tail tail sg13_hv_pmos w=60u l=0.6u ng=6 $ input pair 15 uA each, wide for gm/Id ~ 17, body to source
XM1n fn inn tail tail sg13_hv_pmos w=60u l=0.6u ng=6 $ matched to XM1p
XMSp fp vbn vss vss sg13_hv_nmos w=25u l=2u ng=5 $ sink 25 uA = 15 (pair) + 10 (cascode branch)
XMSn fn vbn vss vss sg13_hv_nmos w=25u l=2u ng=5 $ sink, matched
XMCp x1p vbnc fp vss sg13_hv_nmos w=20u l=2u ng=4 $ NMOS cascode, L 2 um for output resistance
XMCn x1n vbnc fn vss sg13_hv_nmos w=20u l=2u ng=4 $ NMOS cascode, matched
XMPCp x1p vbpc pp avdd sg13_hv_pmos w=20u l=2u ng=4 $ PMOS cascode, also keeps Vds of the top sources < 3 V
XMPCn x1n vbpc pn avdd sg13_hv_pmos w=20u l=2u ng=4 $ PMOS cascode, matched
XMTp pp vcmp avdd avdd sg13_hv_pmos w=9u l=3u ng=2 $ top source 10 uA, set by the CMFB mirror; 9u (not 10u) balances the CMFB pair at typical
XMTn pn vcmp avdd avdd sg13_hv_pmos w=9u l=3u ng=2 $ top source, matched
* ---- stage 2 ----
XM2p outp x1p s2p vss sg13_hv_nmos w=12u l=1u ng=2 $ CS driver 25 uA; x1 sits at its Vgs (~0.8 V)
XM2n outn x1n s2n vss sg13_hv_nmos w=12u l=1u ng=2 $ CS driver, matched
XW2p s2p end vss vss sg13_hv_nmos w=20u l=0.45u ng=4 $ en switch of the driver source: ~50 ohm, 1 mV at 25 uA
XW2n s2n end vss vss sg13_hv_nmos w=20u l=0.45u ng=4 $ matched
XM3p outp ib avdd avdd sg13_hv_pmos w=25u l=2u ng=5 $ load 25 uA (2.5 units)
XM3n outn ib avdd avdd sg13_hv_pmos w=25u l=2u ng=5 $ load, matched
* ---- Miller compensation: x1 - Cc - Rz - out (Cc top plate on the high-impedance node) ----
XCCp x1p zp cap_cmim w=36u l=36u $ ~1.95 pF: GBW ~ gm1/(2 pi Cc)
XCCn x1n zn cap_cmim w=36u l=36u $ matched
XRZp zp outp vss rppd w=1u l=20u $ ~5.5 kohm > 1/gm2: moves the Miller zero into the left half plane
XRZn zn outn vss rppd w=1u l=20u $ matched
* ---- switched-capacitor CMFB ----
XCMp cmfb outp cap_cmim w=8.1u l=8.1u $ 100 fF sense cap (permanent); refresh/sense = 2 sets the correction per phase
XCMn cmfb outn cap_cmim w=8.1u l=8.1u $ 100 fF sense cap (permanent)
XCSp sap sbp cap_cmim w=11.5u l=11.5u $ pair A, 200 fF: 200/(200+100) of the CM charge error removed per connection
XCSn san sbn cap_cmim w=11.5u l=11.5u $ pair A, 200 fF
XS1ap sap ph1 vcm vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ ph1: pair A to vcm (both plates)
XS1bp sbp ph1 vcm vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XS2ap sap ph2 cmfb vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ ph2: pair A across out - cmfb
XS2bp sbp ph2 outp vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XS1an san ph1 vcm vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XS1bn sbn ph1 vcm vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XS2an san ph2 cmfb vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XS2bn sbn ph2 outn vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XCTp tap tbp cap_cmim w=11.5u l=11.5u $ pair B, 200 fF: refreshed in ph2, applied in ph1 (a correction every phase)
XCTn tan tbn cap_cmim w=11.5u l=11.5u $ pair B, 200 fF
XT2ap tap ph2 vcm vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ ph2: pair B to vcm (both plates)
XT2bp tbp ph2 vcm vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XT1ap tap ph1 cmfb vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ ph1: pair B across out - cmfb; XT1a and XS2a take back each other's charge on cmfb
XT1bp tbp ph1 outp vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XT2an tan ph2 vcm vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XT2bn tbn ph2 vcm vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XT1an tan ph1 cmfb vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XT1bn tbn ph1 outn vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMQa vcmp cmfb cmt vss sg13_hv_nmos w=10u l=0.45u ng=2 $ CMFB pair: cmfb vs vcm, 5 uA each, wide for gm; L 0.45 um: little channel charge taken from cmfb when it turns on at en
XMQb vcmd vcm cmt vss sg13_hv_nmos w=10u l=0.45u ng=2 $ reference side
XMQT cmt vbn vss vss sg13_hv_nmos w=10u l=2u ng=2 $ CMFB tail 10 uA
XMCD vcmp vcmp avdd avdd sg13_hv_pmos w=5u l=3u ng=1 $ mirror input, 1:2 to XMTp/XMTn
XMCE vcmd vcmd avdd avdd sg13_hv_pmos w=5u l=3u ng=1 $ dummy load: equal Vds on the pair, Vds < 3 V
* ---- enable: off-state clamps ----
XEib ib en avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1 $ PMOS references off
XEcp vcmp en avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1 $ top sources off
XEbp vbpc en avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1 $ PMOS cascodes off
XEbn vbn enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ NMOS references off
XEbc vbnc enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ NMOS cascodes off
XExp x1p enb vcm vss sg13_hv_nmos w=1u l=0.45u ng=1 $ stage 2 driver gates held at vcm (sources open): outputs dip, not rise, at en
XExn x1n enb vcm vss sg13_hv_nmos w=1u l=0.45u ng=1
XEop outp enb vcm vss sg13_hv_nmos w=1u l=0.45u ng=1 $ outputs held at vcm: precharges CMFB caps
XEon outn enb vcm vss sg13_hv_nmos w=1u l=0.45u ng=1
XEcm cmfb enb vcm vss sg13_hv_nmos w=1u l=0.45u ng=1 $ CMFB node held at vcm
XDcm cmfb en cmfb vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ dummy: takes back XEcm's channel charge when en rises (without it, XEcm left ~9 mV of CM error)
.ends ota1
