* one channel behind the sampling array
.subckt channel vdd vss s r vbn vstep step rest strobe trim_search d0 d1 d2 d3 d4 d5 q
xdac vdd vss vstep step rest trim_search d0 d1 d2 d3 d4 d5 s r trimdac
xpre vdd vss r s vbn outp outn preamp
xslice vdd vss outp outn strobe q slicer

* estimated wire loads
* about 150 um of Metal2 from the array to the preamplifier, equal on both sides
xwire_s s vss cparasitic c=15f
xwire_r r vss cparasitic c=15f
xwire_outp outp vss cparasitic c=5f
xwire_outn outn vss cparasitic c=5f
xwire_q q vss cparasitic c=5f
.ends channel
