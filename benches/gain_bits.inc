* ------------------------------------------------------------------------------
* gain_bits.inc    Gain-bit sources through 1 kohm, code 0 at start
* ------------------------------------------------------------------------------
VB0  d0  0  0
RB0  d0  b0  1k
VB1  d1  0  0
RB1  d1  b1  1k
VB2  d2  0  0
RB2  d2  b2  1k
VB3  d3  0  0
RB3  d3  b3  1k
VB4  d4  0  0
RB4  d4  b4  1k
