Wake boost kicked the reference
===============================

The first boost switched the drain of its current sink. At the end of the boost this kicked the NMOS
reference node, and vbp jumped by 6.5 mV (-6.8% of full scale). The sink's gate is now taken off the
reference first and its source opened one gate delay later. bias_wake gives a full-scale error of
0.0011% at 0.5 us at tt.

That boost sink has since been replaced. The replica now has its own cascode and sink, both
mirrored from the reference, and it stays in for the whole wake count ("Replica leaves before vbp
settles at ss_hot").
