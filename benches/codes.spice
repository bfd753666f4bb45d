*------------------------------------------------------------------------------
* codes.spice
* Static trim and offset code pins
*------------------------------------------------------------------------------
* Included by the bench decks after their .param trim and .param offset.
* A deck that leaves the trim pins unconnected still sets trim.

* Trim code, pins through 1 kohm
Vtrim5 trim5_source 0 {vdd*(floor(trim/32)-2*floor(trim/64))}
Vtrim4 trim4_source 0 {vdd*(floor(trim/16)-2*floor(trim/32))}
Vtrim3 trim3_source 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
Vtrim2 trim2_source 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
Vtrim1 trim1_source 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
Vtrim0 trim0_source 0 {vdd*(trim-2*floor(trim/2))}
Rtrim5 trim5_source t5 1k
Rtrim4 trim4_source t4 1k
Rtrim3 trim3_source t3 1k
Rtrim2 trim2_source t2 1k
Rtrim1 trim1_source t1 1k
Rtrim0 trim0_source t0 1k

* Offset code, pins through 1 kohm
Voffset4 offset4_source 0 {vdd*(floor(offset/16)-2*floor(offset/32))}
Voffset3 offset3_source 0 {vdd*(floor(offset/8)-2*floor(offset/16))}
Voffset2 offset2_source 0 {vdd*(floor(offset/4)-2*floor(offset/8))}
Voffset1 offset1_source 0 {vdd*(floor(offset/2)-2*floor(offset/4))}
Voffset0 offset0_source 0 {vdd*(offset-2*floor(offset/2))}
Roffset4 offset4_source o4 1k
Roffset3 offset3_source o3 1k
Roffset2 offset2_source o2 1k
Roffset1 offset1_source o1 1k
Roffset0 offset0_source o0 1k
