* bias current as the PMIC delivers it: VREF forced across an rppd of RL's width,
* its current copied into the pin from a high-impedance output
.subckt ibias_reference ibias vss
vreference reference vss 1.0
xr reference sense vss rppd w=2u l=773u b=0              ; 100 kohm at tt, so 10 uA
vsense sense vss 0
fcopy vss ibias vsense 1
cline ibias vss 2p                                       ; the reference line
.ends
