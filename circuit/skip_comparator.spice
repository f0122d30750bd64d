* Emrip skip comparator

.subckt skip_comparator VIN VSS VLOGIC ENA LINEAR_V VREF VFB_SKIP IB_SKIP PUMP_REQ

* Run logic
XMENP ENA_B ENA VIN VIN sg13_hv_pmos w=1u l=0.4u ; minimum size, static logic
XMENN ENA_B ENA VSS VSS sg13_hv_nmos w=1u l=0.45u
* The comparator stays biased in linear mode. Gating its tail with LINEAR_V kicked the
* divider tap through the input pair's channel charge, and the tap took microseconds to recover.
XMRUNP1 RUN ENA_B VIN VIN sg13_hv_pmos w=2u l=0.4u ; RUN = ENA
XMRUNN1 RUN ENA_B VSS VSS sg13_hv_nmos w=1u l=0.45u
XMRUNP RUN_B RUN VIN VIN sg13_hv_pmos w=1u l=0.4u
XMRUNN RUN_B RUN VSS VSS sg13_hv_nmos w=1u l=0.45u

* Bias mirror
* Keep the bias units small and the leg gates on the diode. The 0.5 uA unit alone charges
* every leg gate after enable, and at 16/2 um they held about 2 pF. A transmission gate to
* the legs, left from a mode-gated tail, had neither device on near 0.65 V at ss_cold, so the
* tails took microseconds to come up.
XMB IB_SKIP IB_SKIP VIN VIN sg13_hv_pmos w=8u l=1u ng=2 ; 0.5 uA unit, weak inversion for headroom
XMBOFF IB_SKIP ENA VIN VIN sg13_hv_pmos w=1u l=0.4u ; parks the bias line at VIN when disabled

* Tail currents
XMT TAIL IB_SKIP VIN VIN sg13_hv_pmos w=8u l=1u ng=2 m=8 ; 4 uA, sets the first stage time constant
XMT2 TAIL2 IB_SKIP VIN VIN sg13_hv_pmos w=8u l=1u ng=2 m=3 ; 1.5 uA, keeps the total near 6.5 uA

* Settling timer
* The tap's gate is held on VREF until the tails are up, because the pair's gate charge
* changes by about 0.4 pC as TAIL and its well rise, and through the tap's 0.5 Mohm that
* kicked VFB_SKIP by 0.38 V. VREF takes that charge instead, and behind the SoC's 10 kohm it
* rises about 38 mV during the hold, which still lifts the taps by about 12 mV through the
* amplifier's pair.
XMTIM TIMER IB_SKIP VIN VIN sg13_hv_pmos w=2u l=1u ; a quarter unit, off once TIMER reaches VIN
XMTIMR TIMER RUN_B VSS VSS sg13_hv_nmos w=1u l=0.45u ; reset while disabled
XCTIM VSS TIMER VSS VSS sg13_hv_nmos w=10u l=12u ; sets the hold, 1.3 to 1.8 us after ENA over the corners
XMTIP TIMER_B TIMER VIN VIN sg13_hv_pmos w=1u l=0.4u
XMTIN TIMER_B TIMER VSS VSS sg13_hv_nmos w=1u l=0.45u
XMSEP SETTLED TIMER_B VIN VIN sg13_hv_pmos w=1u l=0.4u
XMSEN SETTLED TIMER_B VSS VSS sg13_hv_nmos w=1u l=0.45u
XMSBP SETTLED_B SETTLED VIN VIN sg13_hv_pmos w=1u l=0.4u
XMSBN SETTLED_B SETTLED VSS VSS sg13_hv_nmos w=1u l=0.45u

* Gate switches
* A dummy of a sixth of the width on the tap takes back part of the channel charge that the tap
* switch draws as it closes. The width is set on the comparator testbench's enable case at the
* three corners.
XMSWT GATE_TAP SETTLED VFB_SKIP VSS sg13_hv_nmos w=6u l=0.45u ; a few kohm against the pair's gate
XMSWD VFB_SKIP SETTLED_B VFB_SKIP VSS sg13_hv_nmos w=1u l=0.45u
XMSWR GATE_TAP SETTLED_B VREF VSS sg13_hv_nmos w=6u l=0.45u ; as wide as the tap switch, whose charge it partly returns

* Input pair
XMI1 CASCODE_A GATE_TAP TAIL TAIL sg13_hv_pmos w=150u l=4u ng=10 ; 600 um2 for offset, well on source for gm
XMI2 CASCODE_B VREF TAIL TAIL sg13_hv_pmos w=150u l=4u ng=10

* Cascode the pair
* The pair's drains carry about 0.2 pF, which held the first stage near 50 ns behind its
* resistor loads. Gates on VSS leave the pair about 0.15 V of drain-source voltage.
XMC1 NODE_A VSS CASCODE_A TAIL sg13_hv_pmos w=10u l=0.4u
XMC2 NODE_B VSS CASCODE_B TAIL sg13_hv_pmos w=10u l=0.4u

* First stage load
* Resistor loads carry no threshold mismatch and keep both nodes near 0.4 V,
* below the cascodes' sources and suited to the PMOS pair of the second stage.
XRA NODE_A VSS VSS rppd w=0.5u l=393u ; 200 kohm, 0.4 V at 2 uA, a gain of about 12
XRB NODE_B VSS VSS rppd w=0.5u l=393u

* Second stage
XMS1 OUT NODE_A TAIL2 TAIL2 sg13_hv_pmos w=8u l=2u ; 16 um2, offset divided by the first stage gain
XMS2 MIRROR NODE_B TAIL2 TAIL2 sg13_hv_pmos w=8u l=2u
XMS3 MIRROR MIRROR VSS VSS sg13_hv_nmos w=4u l=8u ; 32 um2, its offset divides by the first stage gain only
XMS4 OUT MIRROR VSS VSS sg13_hv_nmos w=4u l=8u
* Hold OUT about a threshold below TAIL2. Down at VSS, XMS4 went into triode, and its
* channel capacitance on OUT added about 50 ns to the release.
XMCL TAIL2 TAIL2 OUT VSS sg13_hv_nmos w=2u l=1u

* Hysteresis current
* A small current is steered into the side that is already winning.
XMH HYST IB_SKIP VIN VIN sg13_hv_pmos w=0.5u l=13.5u ; about 2.3 nA for 0.4 mV
XMHA NODE_A REQUEST_B HYST VIN sg13_hv_pmos w=1u l=0.4u
XMHB NODE_B REQUEST HYST VIN sg13_hv_pmos w=1u l=0.4u

* Decision stage
* OUT only reaches about 1 V, which left a VIN gate half on at 1.6 V. A copy of the
* mirror device against a current source trips where OUT crosses the mirror voltage
* at every corner, and its crowbar current is limited to the source.
XMCS DECIDE OUT VSS VSS sg13_hv_nmos w=0.5u l=1u ; XMS3 density in a small gate, 0.75 uA at balance
XMCSL DECIDE IB_SKIP VIN VIN sg13_hv_pmos w=8u l=1u ng=2 ; one 0.5 uA bias unit, below the 0.75 uA at balance
XMFP OUT_FULL DECIDE VIN VIN sg13_hv_pmos w=1u l=0.4u ; minimum size, full-swing input
XMFN OUT_FULL DECIDE VSS VSS sg13_hv_nmos w=1u l=0.45u

* Parked output
* OUT is parked low because a high OUT would feed the mirror through the
* second stage pair in reverse. DECIDE is parked low, so PUMP_REQ returns low.
XMOUTOFF OUT RUN_B VSS VSS sg13_hv_nmos w=1u l=0.45u
XMDECOFF DECIDE RUN_B VSS VSS sg13_hv_nmos w=1u l=0.45u ; minimum size, static

* Request gate
XMQP1 REQUEST_MID RUN_B VIN VIN sg13_hv_pmos w=2u l=0.4u ; REQUEST = RUN and not OUT_FULL
XMQP2 REQUEST OUT_FULL REQUEST_MID VIN sg13_hv_pmos w=2u l=0.4u
XMQN1 REQUEST RUN_B VSS VSS sg13_hv_nmos w=1u l=0.45u
XMQN2 REQUEST OUT_FULL VSS VSS sg13_hv_nmos w=1u l=0.45u
XMQIP REQUEST_B REQUEST VIN VIN sg13_hv_pmos w=1u l=0.4u
XMQIN REQUEST_B REQUEST VSS VSS sg13_hv_nmos w=1u l=0.45u

* Load the down-shifter inputs
* At chgtol=1e-13 one 2 ns step crossed the fall of OUT_FULL on a mismatch sample of the function
* testbench, and the next step never converged. About 19 fF in inversion on each input of the
* down-shifter, as on the power stage's shifter inputs, runs that sample through.
XMCQA VSS REQUEST VSS VSS sg13_hv_nmos w=4u l=1u
XMCQB VSS REQUEST_B VSS VSS sg13_hv_nmos w=4u l=1u

* Down-shifter to VLOGIC
XMDA LATCH_A REQUEST VSS VSS sg13_hv_nmos w=2u l=0.45u ; overpowers the lv latch
XMDB LATCH_B REQUEST_B VSS VSS sg13_hv_nmos w=2u l=0.45u
XMLA LATCH_A LATCH_B VLOGIC VLOGIC sg13_lv_pmos w=0.5u l=0.13u
XMLB LATCH_B LATCH_A VLOGIC VLOGIC sg13_lv_pmos w=0.5u l=0.13u
Cw_latch_a LATCH_A VSS 2f ; wire load estimate
Cw_latch_b LATCH_B VSS 2f ; wire load estimate

* Hold the released latch node
* A falling REQUEST couples the released node below VSS until the latch flips, so the
* opposite node holds it down through a small NMOS.
XMKA LATCH_A LATCH_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMKB LATCH_B LATCH_A VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* Buffer the request
XMOP PUMP_REQ LATCH_A VLOGIC VLOGIC sg13_lv_pmos w=1u l=0.13u
XMON PUMP_REQ LATCH_A VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* Wire loads
Cw_pump_req PUMP_REQ VSS 10f ; wire load estimate

.ends skip_comparator
