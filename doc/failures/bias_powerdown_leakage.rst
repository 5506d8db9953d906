Power-down leakage of the boost sink
====================================

At ff_hot the power-down current was 4.3 uA, 3.5 uA of it through the wide boost sink. A source-side
enable switch stacks that leakage (0.86 uA). That change left the replica node floating, so its switch
leaked and caused a 1.5 us tail at ff_hot. The replica is now held at VDD outside the wake and its pmos switch
has a 0.3 um channel.
