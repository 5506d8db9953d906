.subckt bias vdd vss ibias pd boost wake vbp vcp vbt

* control complements
XMpdp pd_n pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMpdn pd_n pd vss vss sg13_lv_nmos w=0.3u l=0.13u

* wake delays
* after wake falls, the replica's gates are cut (rg, two gates) before its sink stops
* (wake_4), so the charge its channels give up stays on nrg and ncg
XMw1p wake_1 wake vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMw1n wake_1 wake vss vss sg13_lv_nmos w=0.3u l=0.13u
XMw2p wake_2 wake_1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMw2n wake_2 wake_1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMw3p wake_3 wake_2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMw3n wake_3 wake_2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMw4p wake_4 wake_3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMw4n wake_4 wake_3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMw5p wake_5 wake_4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMw5n wake_5 wake_4 vss vss sg13_lv_nmos w=0.3u l=0.13u

* filter bypass, closed while waking or powered down
XMbyp1 bypass_n wake byp_mid vdd sg13_lv_pmos w=1.2u l=0.13u
XMbyp2 byp_mid pd vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMbyn1 bypass_n wake vss vss sg13_lv_nmos w=0.3u l=0.13u
XMbyn2 bypass_n pd vss vss sg13_lv_nmos w=0.3u l=0.13u
XMbyip bypass bypass_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMbyin bypass bypass_n vss vss sg13_lv_nmos w=0.3u l=0.13u

* replica gates follow the reference while powered down or waking
XMrgp1 rg_n pd rg_mid vdd sg13_lv_pmos w=1.2u l=0.13u
XMrgp2 rg_mid wake vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMrgn1 rg_n pd vss vss sg13_lv_nmos w=0.3u l=0.13u
XMrgn2 rg_n wake vss vss sg13_lv_nmos w=0.3u l=0.13u
XMrgip rg rg_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMrgin rg rg_n vss vss sg13_lv_nmos w=0.3u l=0.13u

* reference
* IBIAS keeps flowing here in power-down. It is the PMIC's current, not VDD's, and it holds
* the pin inside its compliance and nref at its level through the sleep.
* The cascode diode at the pin puts every bottom drain at one voltage, set by the shift
* current through XRshift, and every branch has the same series switch below its cascode.
XMrefc ibias ibias sref vss sg13_lv_nmos w=40u l=2u ng=4
XMrefsw sref vdd dref vss sg13_lv_nmos w=4u l=0.13u ng=4
XMref dref nref vss vss sg13_lv_nmos w=40u l=4u ng=4            ; 2.5 ua a finger
XRshift ibias nref vss rhigh w=0.5u l=650u b=0
XMshift nref nref vss vss sg13_lv_nmos w=1u l=4u                ; about 1% of ibias

* XCff couples nref to the pin at high frequency, so a charge that reaches either node is
* cleared by the reference's own gm within tens of nanoseconds and not through XRshift in
* microseconds. Only the difference left between the two nodes decays through XRshift, and
* it moves nref by about 3% of itself.
XCff ibias nref cap_cmim w=115u l=115u                          ; 20 pf, no leakage

* kick cancellation
* Each dummy is a gate over a channel that forms or empties exactly when the devices it
* mirrors change state, so it takes back the charge they push into nref, the pin, nrg or
* ncg. A bottom device's dummy is a third to a half of their area. A cascode's dummy,
* whose channel forms under the whole pin voltage, is an eighth or less.
XMlegdum xleg nref xleg vss sg13_lv_nmos w=65u l=4u ng=13      ; bottom devices of the three legs
XMxlhi ibias pd xleg vss sg13_lv_nmos w=1u l=0.13u
XMxllo xleg pd_n vss vss sg13_lv_nmos w=1u l=0.13u
XMlcgdum pd_n ibias pd_n vss sg13_lv_nmos w=4u l=2u            ; cascodes of the three legs
XMrepdum xrep nrg xrep vss sg13_lv_nmos w=260u l=4u ng=20      ; replica sink
XMxrhi xrep wake_4 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMxrlo xrep wake_4 vss vss sg13_lv_nmos w=1u l=0.13u
XMcgdum wake_4b ncg wake_4b vss sg13_lv_nmos w=100u l=2u ng=10 ; replica cascode
XMcgbp wake_4b wake_5 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMcgbn wake_4b wake_5 vss vss sg13_lv_nmos w=1u l=0.13u

* source gate
XMbpc bpd ibias sbp vss sg13_lv_nmos w=80u l=2u ng=8
XMbpen sbp pd_n dbp vss sg13_lv_nmos w=8u l=0.13u ng=8
XMbp dbp nref vss vss sg13_lv_nmos w=80u l=4u ng=8              ; 20 ua
XMdp bpd bpd vdd vdd sg13_lv_pmos w=50.4u l=5u ng=336          ; unit fingers at the dac's density, trimmed to full scale at tt
XMbpoff bpd pd_n vdd vdd sg13_lv_pmos w=1u l=0.13u

* vbp filter
* A small filter only. The array's gate leakage (about 2 nA at 125 C) crosses XRf. When the
* bypass opens at the end of the wake, vbp settles through XRf and the diode's 1/gm (4.5 to
* 7 kohm over the corners) into vbp's 30 pF, the array's gates and XCcap, with a time constant
* of 0.15 to 0.22 us. The first conversion starts as the wake count ends, so its decisions
* see that tail: with 2 kohm and 20 pF the first code after a wake was 1.4 LSB off at ss_cold.
* The bypass still shorts the filter while waking. The bypass is a long nmos, which conducts
* at ss_cold with vbp near 0.49 v, beside a pmos for the start of the slew from vdd. Half-size
* dummies on the array side take back the charge the switches release into vbp when the
* bypass opens.
XRf bpd vbp vss rhigh w=2u l=0.5u b=0                           ; about 0.5 kohm, below the diode's 1/gm
XMfn bpd bypass vbp vss sg13_lv_nmos w=32u l=0.5u ng=4
XMfp bpd bypass_n vbp vdd sg13_lv_pmos w=16u l=0.13u ng=2
XMfnd vbp bypass_n vbp vss sg13_lv_nmos w=24u l=0.5u ng=3
XMfpd vbp bypass vbp vdd sg13_lv_pmos w=8u l=0.13u
XCcap vbp vdd cap_cmim w=81u l=81u                              ; 10 pf, mim so no gate leakage crosses xrf; more slows the
*                                                                 wake's tail, less adds to the dac node's noise

* wake replica
* A copy of the vbp leg ten times wider at the same density joins bpd for the whole wake
* count, so vbp is held by eleven times the diode's gm when the bypass opens. It joins on
* the diode side, so its switch leaks into bpd and never across the filter.
* The boost input is left unconnected, because the replica runs for the whole wake count.
XMrep rep rep vdd vdd sg13_lv_pmos w=504u l=5u ng=3360        ; ten times the vbp diode
XMrepsw rep wake_1 bpd vdd sg13_lv_pmos w=40u l=0.3u ng=4
XMrepswn rep wake bpd vss sg13_lv_nmos w=40u l=0.5u ng=4
XMrepswpd bpd wake bpd vdd sg13_lv_pmos w=20u l=0.3u ng=2
XMrepswnd bpd wake_1 bpd vss sg13_lv_nmos w=20u l=0.5u ng=2
XMrepoff rep wake_4 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMrepc rep ncg srep vss sg13_lv_nmos w=800u l=2u ng=80
XMrepen srep wake_4 drep vss sg13_lv_nmos w=80u l=0.13u ng=80
XMrepsink drep nrg vss vss sg13_lv_nmos w=800u l=4u ng=80       ; 200 ua
XMrgsw nref rg nrg vss sg13_lv_nmos w=2u l=0.13u
XMcgsw ibias rg ncg vss sg13_lv_nmos w=2u l=0.13u
XRrg nref nrg vss rhigh w=0.5u l=4000u b=0                      ; holds the cut gates at their level
XRcg ibias ncg vss rhigh w=0.5u l=4000u b=0

* cascode gate
* vcp is divided down from a diode at the sources' density, because a sink hung
* directly from vcp (about 0.29 v at ss_cold) would leave its cascode no headroom
XMcpen ncp pd vdd vdd sg13_lv_pmos w=2u l=0.13u
XMcpd cpd cpd ncp vdd sg13_lv_pmos w=14.1u l=5u ng=94           ; unit fingers at the dac's density
XMcpc cpd ibias scp vss sg13_lv_nmos w=10u l=2u
XMcpnen scp pd_n dcp vss sg13_lv_nmos w=1u l=0.13u
XMcpsink dcp nref vss vss sg13_lv_nmos w=10u l=4u               ; 2.5 ua
XRcp cpd vcp vss rhigh w=0.5u l=31u b=0
XRlow vcp vss vss rhigh w=0.5u l=43u b=0
XMcpoff vcp pd vss vss sg13_lv_nmos w=0.3u l=0.13u

* preamp tail gate
XMtail vbt vbt vdd vdd sg13_lv_pmos w=4u l=1u                   ; the preamp mirrors this diode
XMtailc vbt ibias stl vss sg13_lv_nmos w=40u l=2u ng=4
XMtailen stl pd_n dtl vss sg13_lv_nmos w=4u l=0.13u ng=4
XMtailsink dtl nref vss vss sg13_lv_nmos w=40u l=4u ng=4        ; 10 ua
XMtailoff vbt pd_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u
.ends
