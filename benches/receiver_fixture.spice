* supply, clock, pins, photodiode and loads of the whole-receiver benches

xdut vdd 0 iph clk pwrdn trim_search ibias_trim0 ibias_trim1 ibias_trim2
+ dac_code0 dac_code1 dac_code2 dac_code3 dac_code4 dac_code5
+ dac_code6 dac_code7 dac_code8 dac_code9 dac_code10 dac_code11
+ dac_code12 dac_code13 dac_code14 dac_code15 dac_code16 dac_code17
+ dac_code18 dac_code19 dac_code20 dac_code21 dac_code22 dac_code23
+ dac_code24 dac_code25 dac_code26 dac_code27 dac_code28 dac_code29
+ dac_code30 dac_code31 dac_code32 dac_code33 dac_code34 dac_code35
+ dac_code36 dac_code37 dac_code38 dac_code39 dac_code40 dac_code41
+ dac_code42 dac_code43 dac_code44 dac_code45 dac_code46 dac_code47
+ data0 data1 data2 data3 data4 data5 data6 data7 word_clk trim_clk fiemux

vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 2n 100p 100p 3.9n 8n)
rclock clock_source clk 100

* photodiode
cdiode iph 0 1p

* static pins
* dac_code and trim_search come from benches/trim_loop.spice in the receive bench, and from
* benches/nominal_codes.spice in the phase timing decks. ibias_trim sits at mid-code.
vlogic_high logic_high 0 {vdd}
ribias_trim0 0 ibias_trim0 1k
ribias_trim1 0 ibias_trim1 1k
ribias_trim2 logic_high ibias_trim2 1k

* output loads
cdata0 data0 0 5f
cdata1 data1 0 5f
cdata2 data2 0 5f
cdata3 data3 0 5f
cdata4 data4 0 5f
cdata5 data5 0 5f
cdata6 data6 0 5f
cdata7 data7 0 5f
cword_clk word_clk 0 5f
* clock pins of the trim logic
ctrim_clk trim_clk 0 20f
