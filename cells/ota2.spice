* ota2: second integrator's OTA. Fully differential Miller two-stage: PMOS input pair folded into NMOS
* cascodes (first stage, PMOS current-source loads), PMOS common-source second stage with NMOS current sinks,
* RC Miller compensation.
* Switched-capacitor CMFB (same scheme as ota1): sense caps from outp/outn to cmfb, an NMOS pair compares cmfb
* with vcm and its PMOS diode sets the first-stage loads. Two refresh-cap pairs: one refreshed to vcm in ph1
* and applied across out - cmfb in ph2, the other the reverse, so the CM charge error is corrected twice a cycle.
* The sense caps' operating charge is ~0 V (cmfb ~ vcm), so the en-low precharge (outputs and cmfb held at vcm)
* uses vcm only and does not depend on the bias current, which the bias block turns off with en.
* Bias: ib sinks the bias current (assumed 10 uA) out of a diode-connected PMOS; every bias derives from it.
* en low: tail, fold sinks, CMFB tail, cascode bias, loads, second stage and output sinks open (series switches).
* outp rises when inp rises.
.subckt ota2 inp inn outp outn vcm ib en ph1 ph2 avdd vss

* ---- local AVDD logic
XMie enb en avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1       $ min-size inverter, drives the en-low clamps
XMien enb en vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* ---- bias
XMb ib ib avdd avdd sg13_hv_pmos w=20u l=2u ng=2          $ ib diode: 10 uA at Vsg ~0.9 V, long L for mirror accuracy
XMr vbn ib avdd avdd sg13_hv_pmos w=4u l=2u ng=1          $ 1/5 of ib diode: 2 uA into the vbn replica
XMnr vbn vbn vss vss sg13_hv_nmos w=2u l=2u ng=1          $ NMOS unit (2 uA): replica of fold, CMFB-tail and output sinks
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
XMss nsrc en vss vss sg13_hv_nmos w=10u l=0.45u ng=2      $ en switch of the fold sinks and the CMFB tail
XMcp o1n vbnc fp vss sg13_hv_nmos w=10u l=1u ng=2         $ NMOS cascode, 3 uA; inp side drives o1n
XMcn o1p vbnc fn vss sg13_hv_nmos w=10u l=1u ng=2         $ NMOS cascode; inn side drives o1p
XMlp o1p vcmp psrc avdd sg13_hv_pmos w=6u l=1u ng=1       $ first-stage load 3 uA, gate from the CMFB diode; source on the
XMln o1n vcmp psrc avdd sg13_hv_pmos w=6u l=1u ng=1       $ en-switched psrc, shared with the second stage

* ---- second stage
XM2s psrc enb avdd avdd sg13_hv_pmos w=20u l=0.4u ng=2     $ en switch of loads, CMFB diodes and second stage
XM2p outp o1n psrc avdd sg13_hv_pmos w=18u l=1u ng=2      $ driver 9 uA (set by the sinks); o1n falls when inp rises
XM2n outn o1p psrc avdd sg13_hv_pmos w=18u l=1u ng=2
XM3p outp vbn osrc vss sg13_hv_nmos w=9u l=2u ng=2         $ output sink 9 uA = 4.5 replica units
XM3n outn vbn osrc vss sg13_hv_nmos w=9u l=2u ng=2
XMos osrc en vss vss sg13_hv_nmos w=10u l=0.45u ng=2      $ en switch of the output sinks

* ---- Miller compensation: Cc 1 pF with a series nulling resistor (~15 kohm)
XCcp zp o1n cap_cmim w=25.8u l=25.8u                      $ Cc 1.0 pF: GBW ~ gm1/Cc
XRzp outp zp vss rhigh w=0.5u l=5.5u                      $ nulling resistor ~ 1/gm2 x (1+CL/Cc)
XCcn zn o1p cap_cmim w=25.8u l=25.8u
XRzn outn zn vss rhigh w=0.5u l=5.5u

* ---- switched-capacitor CMFB
XCMp cmfb outp cap_cmim w=5.8u l=5.8u                     $ sense cap 50 fF (permanent); refresh/sense = 2
XCMn cmfb outn cap_cmim w=5.8u l=5.8u
XCSp sap sbp cap_cmim w=8.1u l=8.1u                       $ refresh pair A 100 fF: 2/3 of the CM charge error removed per connection
XCSn san sbn cap_cmim w=8.1u l=8.1u
XS1ap sap ph1 vcm vss sg13_hv_nmos w=0.5u l=0.45u ng=1    $ ph1: pair A to vcm (both plates)
XS1bp sbp ph1 vcm vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XS2ap sap ph2 cmfb vss sg13_hv_nmos w=0.5u l=0.45u ng=1   $ ph2: pair A across out - cmfb
XS2bp sbp ph2 outp vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XS1an san ph1 vcm vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XS1bn sbn ph1 vcm vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XS2an san ph2 cmfb vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XS2bn sbn ph2 outn vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XCTp tap tbp cap_cmim w=8.1u l=8.1u                       $ refresh pair B 100 fF: to vcm in ph2, across out - cmfb in ph1
XCTn tan tbn cap_cmim w=8.1u l=8.1u
XT2ap tap ph2 vcm vss sg13_hv_nmos w=0.5u l=0.45u ng=1    $ ph2: pair B to vcm; its cmfb switch (ph1) and XS2ap
XT2bp tbp ph2 vcm vss sg13_hv_nmos w=0.5u l=0.45u ng=1    $ take back each other's charge on cmfb at the phase edges
XT1ap tap ph1 cmfb vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XT1bp tbp ph1 outp vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XT2an tan ph2 vcm vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XT2bn tbn ph2 vcm vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XT1an tan ph1 cmfb vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XT1bn tbn ph1 outn vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMQa vcmp cmfb cmt vss sg13_hv_nmos w=4u l=0.45u ng=1     $ CMFB pair 2 uA each; short L: little channel charge formed at en
XMQb vcmd vcm cmt vss sg13_hv_nmos w=4u l=0.45u ng=1      $ reference side
XMQT cmt vbn nsrc vss sg13_hv_nmos w=4u l=2u ng=1         $ CMFB tail 4 uA (2 replica units)
XMCD vcmp vcmp psrc avdd sg13_hv_pmos w=4.3u l=1u ng=1    $ CMFB diode, loads 6u:4.3u (4u left cmfb 5 mV below vcm, typ)
XMCE vcmd vcmd psrc avdd sg13_hv_pmos w=4.3u l=1u ng=1    $ dummy diode: equal Vds on the pair

* ---- en low: clamps (precharge)
XEcp vcmp en avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1      $ loads off
XMe1 o1p en ib avdd sg13_hv_pmos w=1u l=0.4u ng=1         $ driver gates o1p, o1n at the ib node (~2.8 V with the bias off)
XMe2 o1n en ib avdd sg13_hv_pmos w=1u l=0.4u ng=1
XMf1 outp enb vcm vss sg13_hv_nmos w=1u l=0.45u ng=1      $ outputs at vcm: precharges the sense caps to 0 V
XMf2 outn enb vcm vss sg13_hv_nmos w=1u l=0.45u ng=1
XEcm cmfb enb vcm vss sg13_hv_nmos w=1u l=0.45u ng=1      $ CMFB node at vcm
XDcm cmfb en cmfb vss sg13_hv_nmos w=0.5u l=0.45u ng=1    $ dummy: takes back XEcm's channel charge at en rising
.ends ota2
