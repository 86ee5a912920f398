* ota2: second integrator's OTA. Fully differential Miller two-stage: PMOS input pair folded into NMOS
* cascodes (first stage), PMOS common-source second stage, RC Miller compensation.
* Two switched-capacitor CMFB loops, both refreshed in ph1 and applied in ph2:
*   CMFB1 sets the first-stage output CM (o1p/o1n) by driving the first-stage PMOS loads; its capacitors
*   hold 0 V, so the loads act as a CM diode and the second stage mirrors their current (x3).
*   CMFB2 sets the output CM to vcm by driving the second-stage NMOS sinks (reference vbn from a replica).
* Bias: ib sinks the bias current (assumed 10 uA) out of a diode-connected PMOS; every bias derives from it.
* en low: tail, fold sinks, cascode bias, second stage and output sinks open (series switches); o1p/o1n/cmfb1
* held at the ib diode voltage, outputs at vcm and cmfb2 at vbn, so both CMFB capacitors start precharged
* near their operating values.
* The ib diode and the 2 uA vbn replica stay on with en low (they define the precharge of cmfb2).
* outp rises when inp rises.
.subckt ota2 inp inn outp outn vcm ib en ph1 ph2 avdd vss

* ---- local AVDD logic: inverted enable and phases (for PMOS switches)
XMie enb en avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1       $ min-size inverter, drives 4 switch gates
XMien enb en vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMi1 ph1b ph1 avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1     $ ph1 inverted for CMFB1 PMOS switches
XMi1n ph1b ph1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMi2 ph2b ph2 avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1     $ ph2 inverted for CMFB1 PMOS switches
XMi2n ph2b ph2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* ---- bias
XMb ib ib avdd avdd sg13_hv_pmos w=20u l=2u ng=2          $ ib diode: 10 uA at Vsg ~0.9 V, long L for mirror accuracy
XMr vbn ib avdd avdd sg13_hv_pmos w=4u l=2u ng=1          $ 1/5 of ib diode: 2 uA into the vbn replica
XMnr vbn vbn vss vss sg13_hv_nmos w=2u l=2u ng=1          $ NMOS unit (2 uA): replica of fold and output sinks
XMcs pcs enb avdd avdd sg13_hv_pmos w=4u l=0.4u ng=1      $ en switch of the cascode bias branch
XMc vbnc ib pcs avdd sg13_hv_pmos w=4u l=2u ng=1          $ 1/5 of ib diode: 2 uA into the cascode bias diode
XMnc vbnc vbnc vss vss sg13_hv_nmos w=1u l=4u ng=1        $ W/L 1/4: Vgs ~0.95 V, sets fold nodes ~0.3 V

* ---- first stage
XMts ptail enb avdd avdd sg13_hv_pmos w=10u l=0.4u ng=2   $ en switch of the tail, wide: ~20 mV drop
XMt tail ib ptail avdd sg13_hv_pmos w=20u l=2u ng=2       $ tail 10 uA, 1:1 with the ib diode
XM1p fp inp tail tail sg13_hv_pmos w=20u l=0.5u ng=4      $ input pair, 5 uA each, moderate inversion; body to source
XM1n fn inn tail tail sg13_hv_pmos w=20u l=0.5u ng=4
XMsp fp vbn nsrc vss sg13_hv_nmos w=8u l=2u ng=2          $ fold sink 8 uA = 4 replica units (5 uA pair + 3 uA cascode)
XMsn fn vbn nsrc vss sg13_hv_nmos w=8u l=2u ng=2
XMss nsrc en vss vss sg13_hv_nmos w=10u l=0.45u ng=2      $ en switch of the fold sinks
XMcp o1n vbnc fp vss sg13_hv_nmos w=10u l=1u ng=2         $ NMOS cascode, 3 uA; inp side drives o1n
XMcn o1p vbnc fn vss sg13_hv_nmos w=10u l=1u ng=2         $ NMOS cascode; inn side drives o1p
XMlp o1p cmfb1 psrc avdd sg13_hv_pmos w=6u l=1u ng=1      $ first-stage load 3 uA, gate from CMFB1 (CM diode); source on
XMln o1n cmfb1 psrc avdd sg13_hv_pmos w=6u l=1u ng=1      $ the en-switched psrc, shared with the second stage

* ---- second stage
XM2s psrc enb avdd avdd sg13_hv_pmos w=20u l=0.4u ng=2     $ en switch of loads and second stage (shared source keeps the x3 mirror)
XM2p outp o1n psrc avdd sg13_hv_pmos w=18u l=1u ng=2      $ 3x load: 9 uA; o1n falls when inp rises, outp rises
XM2n outn o1p psrc avdd sg13_hv_pmos w=18u l=1u ng=2
XM3p outp cmfb2 osrc vss sg13_hv_nmos w=9u l=2u ng=2      $ output sink 9 uA = 4.5 replica units, gate from CMFB2
XM3n outn cmfb2 osrc vss sg13_hv_nmos w=9u l=2u ng=2
XMos osrc en vss vss sg13_hv_nmos w=10u l=0.45u ng=2      $ en switch of the output sinks

* ---- Miller compensation: Cc 1 pF with a series nulling resistor (~15 kohm)
XCcp zp o1n cap_cmim w=25.8u l=25.8u                      $ Cc 1.0 pF: GBW ~ gm1/Cc
XRzp outp zp vss rhigh w=0.5u l=5.5u                      $ nulling resistor ~ 1/gm2 x (1+CL/Cc)
XCcn zn o1p cap_cmim w=25.8u l=25.8u
XRzn outn zn vss rhigh w=0.5u l=5.5u

* ---- CMFB1 (first-stage CM): C1 holds 0 V, C2 refreshed to 0 V at avdd in ph1
XC11p cmfb1 o1p cap_cmim w=8.1u l=8.1u                    $ C1 100 fF
XC11n cmfb1 o1n cap_cmim w=8.1u l=8.1u
XC12p a1p b1p cap_cmim w=8.1u l=8.1u                      $ C2 100 fF: large against switch charge injection
XC12n a1n b1n cap_cmim w=8.1u l=8.1u
XMa1p b1p ph1b avdd avdd sg13_hv_pmos w=0.5u l=0.4u ng=1    $ ph1: both C2 plates to avdd
XMa1n b1n ph1b avdd avdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XMa2p a1p ph1b avdd avdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XMa2n a1n ph1b avdd avdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XMa3p b1p ph2b o1p avdd sg13_hv_pmos w=0.5u l=0.4u ng=1     $ ph2: C2 across o1 and cmfb1
XMa3n b1n ph2b o1n avdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XMa4p a1p ph2b cmfb1 avdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XMa4n a1n ph2b cmfb1 avdd sg13_hv_pmos w=0.5u l=0.4u ng=1
XMd1 cmfb1 ph2 cmfb1 avdd sg13_hv_pmos w=0.5u l=0.4u ng=1 $ dummy: takes back the charge XMa4p/n inject at the end of ph2
XMe1 o1p en ib avdd sg13_hv_pmos w=1u l=0.4u ng=1         $ en low: o1p, o1n, cmfb1 at the ib diode voltage (near the
XMe2 o1n en ib avdd sg13_hv_pmos w=1u l=0.4u ng=1         $ load bias, C1 precharged to 0 V)
XMe3 cmfb1 en ib avdd sg13_hv_pmos w=1u l=0.4u ng=1

* ---- CMFB2 (output CM): C1 holds vcm - vbn, C2 refreshed to vcm / vbn in ph1
XC21p cmfb2 outp cap_cmim w=8.1u l=8.1u                   $ C1 100 fF
XC21n cmfb2 outn cap_cmim w=8.1u l=8.1u
XC22p a2p b2p cap_cmim w=8.1u l=8.1u                      $ C2 100 fF: large against switch charge injection
XC22n a2n b2n cap_cmim w=8.1u l=8.1u
XMb1p b2p ph1 vcm vss sg13_hv_nmos w=0.5u l=0.45u ng=1      $ ph1: C2 output plate to vcm
XMb1n b2n ph1 vcm vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMb2p a2p ph1 vbn vss sg13_hv_nmos w=0.5u l=0.45u ng=1      $ ph1: C2 gate plate to vbn
XMb2n a2n ph1 vbn vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMb3p b2p ph2 outp vss sg13_hv_nmos w=0.5u l=0.45u ng=1     $ ph2: C2 across output and cmfb2
XMb3n b2n ph2 outn vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMb4p a2p ph2 cmfb2 vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMb4n a2n ph2 cmfb2 vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMd2 cmfb2 ph2b cmfb2 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ dummy: takes back the charge XMb4p/n inject at the end of ph2
XMf1 outp enb vcm vss sg13_hv_nmos w=1u l=0.45u ng=1      $ en low: outputs at vcm, cmfb2 at vbn (C1 precharged)
XMf2 outn enb vcm vss sg13_hv_nmos w=1u l=0.45u ng=1
XMf3 cmfb2 enb vbn vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends ota2
