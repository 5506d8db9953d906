.subckt bias vdd vss ibias pd boost wake vbp vcp vbt

* control complements
* boost_late follows boost by two gates, so the replica leaves vbp before its sink stops
XMpdp pd_n pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMpdn pd_n pd vss vss sg13_lv_nmos w=0.3u l=0.13u
XMbop boost_n boost vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMbon boost_n boost vss vss sg13_lv_nmos w=0.3u l=0.13u
XMlatep boost_late boost_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMlaten boost_late boost_n vss vss sg13_lv_nmos w=0.3u l=0.13u
XMlatebp boost_late_n boost_late vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMlatebn boost_late_n boost_late vss vss sg13_lv_nmos w=0.3u l=0.13u

* reference input
XMin ibias pd_n nref vss sg13_lv_nmos w=4u l=1u       ; long for a low threshold, still on at ss_cold
XMref nref nref vss vss sg13_lv_nmos w=2u l=1u ng=4   ; 2.5 ua a finger
XMrefoff nref pd vss vss sg13_lv_nmos w=0.3u l=0.13u

* source gate
XMbp vbp nref vss vss sg13_lv_nmos w=7.5u l=1u ng=15   ; 40 ua, one finger short for the higher drain voltage
XMdp vbp vbp vdd vdd sg13_lv_pmos w=102.45u l=5u ng=683      ; unit fingers at the dac's density
XMbpoff vbp pd_n vdd vdd sg13_lv_pmos w=1u l=0.13u

* wake boost
* the sink's gate leaves nref before its source opens, so nref is not kicked when the boost ends
XMrep rep rep vdd vdd sg13_lv_pmos w=1024.5u l=5u ng=6830     ; ten times the vbp diode
XMrepsw rep boost_n vbp vdd sg13_lv_pmos w=20u l=0.3u ng=4
XMrepoff rep boost_late vdd vdd sg13_lv_pmos w=1u l=0.13u   ; rep rests at vdd, so the open switch leaks a fixed current
XMrepsink rep nboost nsink vss sg13_lv_nmos w=81u l=1u ng=162   ; 400 ua, trimmed at tt to the diode's density
XMrepen nsink boost_late vss vss sg13_lv_nmos w=40u l=0.13u ng=8   ; stacks the sink's leakage at 125 c
XMgaten nref boost nboost vss sg13_lv_nmos w=1u l=0.13u
XMgatep nref boost_n nboost vdd sg13_lv_pmos w=1u l=0.13u
XMgateoff nboost boost_late_n vss vss sg13_lv_nmos w=0.3u l=0.13u

* cascode gate
* vcp sits a source's vsg plus about 0.23 v below vdd, and that drop tracks ibias's resistor out
XMcpen ncp pd vdd vdd sg13_lv_pmos w=2u l=0.13u
XMcpd cpd cpd ncp vdd sg13_lv_pmos w=12.9u l=5u ng=86     ; unit fingers at the dac's density
XRcp cpd vcp vss rppd w=0.5u l=92u b=0
XMcpsink vcp nref vss vss sg13_lv_nmos w=1u l=1u ng=2
XMcpoff vcp pd vss vss sg13_lv_nmos w=0.3u l=0.13u

* preamp tail gate
XMtail vbt vbt vdd vdd sg13_lv_pmos w=4u l=1u                ; the preamp mirrors this diode
XMtailsink vbt nref vss vss sg13_lv_nmos w=2u l=1u ng=4
XMtailoff vbt pd_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u
.ends
