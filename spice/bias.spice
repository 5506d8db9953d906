.subckt bias vdd vss ibias pd boost wake vbp vcp vbt

* control complements
* boost_late follows boost by two gates, so the replica leaves vbp before its sink stops,
* and boost_later by four, so its gates are isolated before its drain falls
XMpdp pd_n pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMpdn pd_n pd vss vss sg13_lv_nmos w=0.3u l=0.13u
XMbop boost_n boost vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMbon boost_n boost vss vss sg13_lv_nmos w=0.3u l=0.13u
XMlatep boost_late boost_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMlaten boost_late boost_n vss vss sg13_lv_nmos w=0.3u l=0.13u
XMlatebp boost_late_n boost_late vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMlatebn boost_late_n boost_late vss vss sg13_lv_nmos w=0.3u l=0.13u
XMlaterp boost_later boost_late_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMlatern boost_later boost_late_n vss vss sg13_lv_nmos w=0.3u l=0.13u

* filter bypass, closed while waking or powered down
XMbyp1 bypass_n wake byp_mid vdd sg13_lv_pmos w=1.2u l=0.13u
XMbyp2 byp_mid pd vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMbyn1 bypass_n wake vss vss sg13_lv_nmos w=0.3u l=0.13u
XMbyn2 bypass_n pd vss vss sg13_lv_nmos w=0.3u l=0.13u
XMbyip bypass bypass_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMbyin bypass bypass_n vss vss sg13_lv_nmos w=0.3u l=0.13u

* replica gates follow the reference while powered down or boosting
XMrgp1 rg_n pd rg_mid vdd sg13_lv_pmos w=1.2u l=0.13u
XMrgp2 rg_mid boost vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMrgn1 rg_n pd vss vss sg13_lv_nmos w=0.3u l=0.13u
XMrgn2 rg_n boost vss vss sg13_lv_nmos w=0.3u l=0.13u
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

* source gate
XMbpc bpd ibias sbp vss sg13_lv_nmos w=80u l=2u ng=8
XMbpen sbp pd_n dbp vss sg13_lv_nmos w=8u l=0.13u ng=8
XMbp dbp nref vss vss sg13_lv_nmos w=80u l=4u ng=8              ; 20 ua
XMdp bpd bpd vdd vdd sg13_lv_pmos w=49.65u l=5u ng=331          ; unit fingers at the dac's density, trimmed to full scale at tt
XMbpoff bpd pd_n vdd vdd sg13_lv_pmos w=1u l=0.13u

* vbp filter
XRf bpd vbp vss rhigh w=0.5u l=73u b=0                          ; 200 kohm
XMfn bpd bypass vbp vss sg13_lv_nmos w=4u l=0.13u
XMfp bpd bypass_n vbp vdd sg13_lv_pmos w=4u l=0.13u
XMcap vdd vbp vdd vdd sg13_lv_pmos w=200u l=10u ng=20           ; 20 pf

* wake boost
* a leak into vbp would cross the filter as an offset, so the open switch pair drains
* its leakage into the diode side through XMrepmid
* the replica's gates are cut from nref and the pin when the boost ends, so the charge
* its channels give up as they turn off stays on nrg and ncg
XMrep rep rep vdd vdd sg13_lv_pmos w=496.5u l=5u ng=3310        ; ten times the vbp diode
XMrepsw rep boost_n repm vdd sg13_lv_pmos w=20u l=0.3u ng=4
XMrepsw2 repm boost_n vbp vdd sg13_lv_pmos w=20u l=0.3u ng=4
XMrepmid repm boost_n bpd vss sg13_lv_nmos w=1u l=0.13u
XMrepoff rep boost_later vdd vdd sg13_lv_pmos w=1u l=0.13u
XMrepc rep ncg srep vss sg13_lv_nmos w=800u l=2u ng=80
XMrepen srep boost_later drep vss sg13_lv_nmos w=80u l=0.13u ng=80
XMrepsink drep nrg vss vss sg13_lv_nmos w=800u l=4u ng=80       ; 200 ua
XMrgsw nref rg nrg vss sg13_lv_nmos w=0.3u l=0.13u
XMcgsw ibias rg ncg vss sg13_lv_nmos w=0.3u l=0.13u
XRrg nref nrg vss rhigh w=0.5u l=200u b=0                       ; holds the cut gates at their level
XRcg ibias ncg vss rhigh w=0.5u l=200u b=0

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
