.subckt latch vdd vss inp inn en q q_n
* clock inverter
XMenp en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u
XMenn en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u

* tail and input pair
XMtail tail en_b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3    ; sets the integration time with the capacitors below
XM1 x1 inp tail vdd sg13_lv_pmos w=16u l=0.2u ng=8         ; 1.3 mV sigma
XM2 x2 inn tail vdd sg13_lv_pmos w=16u l=0.2u ng=8

* integration capacitors
* The pair integrates its noise for as long as these take to reach the threshold of the
* cross-coupled pair (about 0.7 ns at tt and 0.36 ns at ff_hot), which keeps its noise at
* its own input near 145 uV at tt and 210 uV at ff_hot.
XCx1 x1 vss cap_cmim w=16u l=16u
XCx2 x2 vss cap_cmim w=16u l=16u

* regeneration
XM3 outn outp x1 vdd sg13_lv_pmos w=1u l=0.13u
XM4 outp outn x2 vdd sg13_lv_pmos w=1u l=0.13u
XM5 outn outp vss vss sg13_lv_nmos w=1u l=0.13u
XM6 outp outn vss vss sg13_lv_nmos w=1u l=0.13u

* reset
XMr1 x1 en_b vss vss sg13_lv_nmos w=0.5u l=0.13u
XMr2 x2 en_b vss vss sg13_lv_nmos w=0.5u l=0.13u
XMr3 outn en_b vss vss sg13_lv_nmos w=0.5u l=0.13u
XMr4 outp en_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* buffers
* The hold pair loads the latch outputs differently in each of its states, which showed as a
* decision offset above 0.1 mV. The inverter pairs keep that load equal.
XMa1 outn_b outn vdd vdd sg13_lv_pmos w=0.75u l=0.13u
XMa2 outn_b outn vss vss sg13_lv_nmos w=0.5u l=0.13u
XMa3 sn outn_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u
XMa4 sn outn_b vss vss sg13_lv_nmos w=0.74u l=0.13u
XMa5 outp_b outp vdd vdd sg13_lv_pmos w=0.75u l=0.13u
XMa6 outp_b outp vss vss sg13_lv_nmos w=0.5u l=0.13u
XMa7 sp outp_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u
XMa8 sp outp_b vss vss sg13_lv_nmos w=0.74u l=0.13u

* nor hold pair
XMq1 q sn vss vss sg13_lv_nmos w=0.74u l=0.13u
XMq2 q q_n vss vss sg13_lv_nmos w=0.74u l=0.13u
XMq3 qa sn vdd vdd sg13_lv_pmos w=1.12u l=0.13u
XMq4 q q_n qa vdd sg13_lv_pmos w=1.12u l=0.13u
XMb1 q_n sp vss vss sg13_lv_nmos w=0.74u l=0.13u
XMb2 q_n q vss vss sg13_lv_nmos w=0.74u l=0.13u
XMb3 qb sp vdd vdd sg13_lv_pmos w=1.12u l=0.13u
XMb4 q_n q qb vdd sg13_lv_pmos w=1.12u l=0.13u
.ends
