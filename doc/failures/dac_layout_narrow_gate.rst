Gate contact on a narrow finger too close to its pads
=====================================================

The kit's Magic generator puts the top gate contact of a finger under 0.3 um wide only 0.145 um above
the metal1 of its source and drain pads, so the first layout failed M1.b (metal1 space, 0.18 um) on
the 0.15 um cascode of bit 0 and on the switches of bits 0 to 4. Those devices are now generated
without gate contacts, and the layout script brings each gate 0.25 um further up and contacts it on
a widened poly head, as the array's unit fingers are contacted above and below the array. The kit's
KLayout deck then found no error (signoff run, drc).
