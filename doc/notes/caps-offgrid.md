# Unit off the drawing grid

A search of the unit side on 5 nm steps chose 7.445 um. Centred on the array's pitch, half of it put
the unit's edges and every via on a 2.5 nm position, and DRC reported off-grid shapes on six layers
and 20 Via4 of the wrong width. The search now steps by 10 nm, so half a side stays on the 5 nm grid.
