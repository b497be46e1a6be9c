* trim pins without the trim logic

* Every channel gets the code that an ideal channel trims to (balance code 25
* plus the 12 fixed codes).
rtrim_search 0 trim_search 1k
xcode0 logic_high 0 dac_code0 dac_code1 dac_code2 dac_code3 dac_code4 dac_code5 nominal_code
xcode1 logic_high 0 dac_code6 dac_code7 dac_code8 dac_code9 dac_code10 dac_code11 nominal_code
xcode2 logic_high 0 dac_code12 dac_code13 dac_code14 dac_code15 dac_code16 dac_code17 nominal_code
xcode3 logic_high 0 dac_code18 dac_code19 dac_code20 dac_code21 dac_code22 dac_code23 nominal_code
xcode4 logic_high 0 dac_code24 dac_code25 dac_code26 dac_code27 dac_code28 dac_code29 nominal_code
xcode5 logic_high 0 dac_code30 dac_code31 dac_code32 dac_code33 dac_code34 dac_code35 nominal_code
xcode6 logic_high 0 dac_code36 dac_code37 dac_code38 dac_code39 dac_code40 dac_code41 nominal_code
xcode7 logic_high 0 dac_code42 dac_code43 dac_code44 dac_code45 dac_code46 dac_code47 nominal_code

.subckt nominal_code high low d0 d1 d2 d3 d4 d5
r0 high d0 1k
r1 low d1 1k
r2 high d2 1k
r3 low d3 1k
r4 low d4 1k
r5 high d5 1k
.ends
