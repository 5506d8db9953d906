.subckt preamp vdd vss inp inn vbt en outp outn
* enable inverter
XMenp en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u
XMenn en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u

* tail gate
* vbt's diode sits at 2.5 uA/um, which would leave the tail out of saturation at a 0.44 V input at ss_cold.
* The tail mirrors a local diode at a quarter of that density instead. Its channel is short, so vtl
* recovers within a few ns from the tail drain's step at turn-on.
XMleg na vbt vdd vdd sg13_lv_pmos w=2u l=1u                ; about 5 uA
XMna na na vss vss sg13_lv_nmos w=4u l=2u
XMtn vtl na vss vss sg13_lv_nmos w=4u l=2u
XMtd vtl vtl vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2

* bleed gate
* The extra current through XMy and XRx grows with the supply and falls with the thresholds, so the sinks
* take a larger share of the tail at ff_hot, where the pair's low threshold needs the lowest output level.
XMlb nb vtl vdd vdd sg13_lv_pmos w=2u l=0.5u               ; one tail finger
XMx xa vbt vdd vdd sg13_lv_pmos w=1u l=0.13u               ; opens in power-down with vbt
XMy xb xb xa vdd sg13_lv_pmos w=4u l=1u
XRx xb nb vss rhigh w=0.5u l=320u b=0                     ; 0.9 Mohm
XMnb nb nb vss vss sg13_lv_nmos w=11.4u l=0.7u ng=2

* tail, switch and clamp
XMtail tail vtl vdd vdd sg13_lv_pmos w=80u l=0.5u ng=40    ; 120 uA at tt
XMsw cs en_b tail vdd sg13_lv_pmos w=40u l=0.13u ng=8      ; about 10 mV drop
XMclamp cs en_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* input pair in its own well
XM1 outn inp cs cs sg13_lv_pmos w=80u l=0.2u ng=16        ; near weak inversion, input capacitance about 0.3 pF
XM2 outp inn cs cs sg13_lv_pmos w=80u l=0.2u ng=16

* turn-on charge cancellation
* The pair's well rises from vss when en rises and pulls the held sample up by several millivolts.
* These gate capacitors swing the other way on en_b.
XK1 en_b inp en_b en_b sg13_lv_pmos w=17u l=0.2u ng=5
XK2 en_b inn en_b en_b sg13_lv_pmos w=17u l=0.2u ng=5

* loads
XR1 outn vss vss rppd w=0.5u l=24u b=0                    ; 12 kohm
XR2 outp vss vss rppd w=0.5u l=24u b=0

* load capacitors
* Gate capacitors to vdd, in inversion at every output level. A MIM capacitor and the rppd load both
* shift by 10% with their corners, which would put the ff_hot pole 1.5 times above the ss_hot one.
XC1 vdd outn vdd vdd sg13_lv_pmos w=84u l=0.5u ng=12
XC2 vdd outp vdd vdd sg13_lv_pmos w=84u l=0.5u ng=12

* bleed sinks
* Short enough that nb settles before the first decision after the outputs' step at turn-on.
XMs1 outn nb vss vss sg13_lv_nmos w=120u l=0.7u ng=21      ; about 60% of the pair current
XMs2 outp nb vss vss sg13_lv_nmos w=120u l=0.7u ng=21
.ends
