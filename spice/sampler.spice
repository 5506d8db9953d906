* bootstrapped nmos switch from a to b, conducting while on is high
.subckt sampler_switch vdd vss a b on wsw=1.5u
* complements
XMinvn onb on vss vss sg13_lv_nmos w=0.3u l=0.13u     ; slow fall, so the pull-down kicks the gate less below vss
XMinvp onb on vdd vdd sg13_lv_pmos w=1u l=0.13u
XMdlyn ond onb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMdlyp ond onb vdd vdd sg13_lv_pmos w=1u l=0.13u

* switch in its own p-well, which follows the input while on, so its threshold does not move with the input
XMsw b g a well sg13_lv_nmos w={wsw} l=0.13u
XMwellon well g a well sg13_lv_nmos w=0.3u l=0.13u     ; small, as it charges only the well
XMwelloff well gl vss vss sg13_lv_nmos w=0.3u l=0.13u   ; grounds the well once the gate is low, as for a switch in the substrate
* The well's junctions to its isolation ring are left out, because the kit's isolbox model took the
* operating point to NaN at ss_cold. Newton from zero with the well floating did the same at one ss_cold
* mismatch sample, so the operating point starts with the well at VSS.
.nodeset v(well)=0

* boot capacitor
XCboot top bottom cap_cmim w=9.5u l=9.5u               ; keeps every device 30 mV or more under 1.65 V at 1.32 V and 125 C
XMtrim vss top vss vss sg13_hv_nmos w=0.8u l=0.6u     ; without it back-to-back codes read 0.8 LSB low at ff_hot, thick oxide against tunnelling

* recharge while off
XMchg top g charge top sg13_lv_pmos w=1u l=0.5u
XMchgoff charge on vdd vdd sg13_lv_pmos w=0.5u l=0.5u  ; blocks the subthreshold current XMchg passes while the boosted gate is below vdd
XMbot bottom gl vss vss sg13_lv_nmos w=1u l=0.13u   ; waits for the gate to fall so the input is not pulled down through XMin

* gate low detector
XMgln gl g vss vss sg13_lv_nmos w=0.5u l=0.13u
XMglp gl g vdd vdd sg13_lv_pmos w=0.3u l=0.5u       ; weak pull-up puts the trip point near 0.35 V

* boost while on
XMin bottom g a vss sg13_lv_nmos w=1u l=0.13u
XMon g pg top top sg13_lv_pmos w=1u l=0.13u
XMpgdn pg ond vss vss sg13_lv_nmos w=0.5u l=0.13u
XMpgup pg on vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMpgtop pg g top top sg13_lv_pmos w=0.3u l=1u       ; long, so it drains little of the boost while on

* cascoded gate pull-down
XMcas g vdd mid vss sg13_lv_nmos w=1u l=0.13u
XMdn mid onb stack vss sg13_lv_nmos w=1u l=0.13u
XMdnlow stack onb vss vss sg13_lv_nmos w=1u l=0.13u      ; stacked off devices leak less from the boosted gate
.ends

.subckt sampler vdd vss vin vdac vs trk cal
Xtrack vdd vss vin vs trk sampler_switch wsw=1u          ; off leakage at ff_hot sets the width
Xcal vdd vss vdac vs cal sampler_switch wsw=2u           ; settles through the 2.5 kohm load
XCs vs vss cap_cmim w=36.5u l=36.5u
.ends
