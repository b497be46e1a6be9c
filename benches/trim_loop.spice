* bridges of the trim logic, whose d_cosim model each deck places, and the code sources that
* replace it after the trim transient

* The first transient of a deck runs with trimmed=0: trim_sar searches and drives the pins through
* 1 kOhm. The deck then reads the codes, sets code0 to code7 and trimmed=1 with alterparam, and
* every later transient drives the same pins from sources while trim_sar is held in reset.
.param trimmed=0
.param code0=37 code1=37 code2=37 code3=37 code4=37 code5=37 code6=37 code7=37

* logic inputs
* each deck sets trim_start, the release of rst_n in the trim transient
vrst_n rst_n 0 pwl(0 0 {trim_start} 0 {trim_start + 0.1n} {(1 - trimmed)*vdd})
vstart start 0 {(1 - trimmed)*vdd}
atrim_sense [trim_clk word_clk rst_n pwrdn start data7 data6 data5 data4 data3 data2 data1 data0]
+ [trim_clk_a word_a rst_n_d pwrdn_d start_d data_a7 data_a6 data_a5 data_a4 data_a3 data_a2 data_a1
+ data_a0] trim_sense
.model trim_sense adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1p fall_delay=1p)

* Once trimmed, rst_n holds the clock, word_clk and decisions away from d_cosim, because the trim
* logic has nothing to do then.
atrim_gate_trim_clk [trim_clk_a rst_n_d] trim_clk_in trim_gate
atrim_gate_word [word_a rst_n_d] word_in trim_gate
atrim_gate_data0 [data_a0 rst_n_d] data_in0 trim_gate
atrim_gate_data1 [data_a1 rst_n_d] data_in1 trim_gate
atrim_gate_data2 [data_a2 rst_n_d] data_in2 trim_gate
atrim_gate_data3 [data_a3 rst_n_d] data_in3 trim_gate
atrim_gate_data4 [data_a4 rst_n_d] data_in4 trim_gate
atrim_gate_data5 [data_a5 rst_n_d] data_in5 trim_gate
atrim_gate_data6 [data_a6 rst_n_d] data_in6 trim_gate
atrim_gate_data7 [data_a7 rst_n_d] data_in7 trim_gate
.model trim_gate d_and(rise_delay=1p fall_delay=1p)

atrim_drive [done_d search_d range_d7 range_d6 range_d5 range_d4 range_d3 range_d2 range_d1 range_d0
+ code_d47 code_d46 code_d45 code_d44 code_d43 code_d42 code_d41 code_d40 code_d39 code_d38 code_d37
+ code_d36 code_d35 code_d34 code_d33 code_d32 code_d31 code_d30 code_d29 code_d28 code_d27 code_d26
+ code_d25 code_d24 code_d23 code_d22 code_d21 code_d20 code_d19 code_d18 code_d17 code_d16 code_d15
+ code_d14 code_d13 code_d12 code_d11 code_d10 code_d9 code_d8 code_d7 code_d6 code_d5 code_d4
+ code_d3 code_d2 code_d1 code_d0]
+ [done logic_search out_of_range7 out_of_range6 out_of_range5 out_of_range4 out_of_range3
+ out_of_range2 out_of_range1 out_of_range0 logic_code47 logic_code46 logic_code45 logic_code44
+ logic_code43 logic_code42 logic_code41 logic_code40 logic_code39 logic_code38 logic_code37
+ logic_code36 logic_code35 logic_code34 logic_code33 logic_code32 logic_code31 logic_code30
+ logic_code29 logic_code28 logic_code27 logic_code26 logic_code25 logic_code24 logic_code23
+ logic_code22 logic_code21 logic_code20 logic_code19 logic_code18 logic_code17 logic_code16
+ logic_code15 logic_code14 logic_code13 logic_code12 logic_code11 logic_code10 logic_code9
+ logic_code8 logic_code7 logic_code6 logic_code5 logic_code4 logic_code3 logic_code2 logic_code1
+ logic_code0] trim_drive
.model trim_drive dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* pins
rlogic_search logic_search trim_search {trimmed ? 1g : 1k}
rheld_search 0 trim_search {trimmed ? 1k : 1g}
xcode0 logic_code0 logic_code1 logic_code2 logic_code3 logic_code4 logic_code5 dac_code0 dac_code1 dac_code2 dac_code3 dac_code4 dac_code5 code_pins code={code0}
xcode1 logic_code6 logic_code7 logic_code8 logic_code9 logic_code10 logic_code11 dac_code6 dac_code7 dac_code8 dac_code9 dac_code10 dac_code11 code_pins code={code1}
xcode2 logic_code12 logic_code13 logic_code14 logic_code15 logic_code16 logic_code17 dac_code12 dac_code13 dac_code14 dac_code15 dac_code16 dac_code17 code_pins code={code2}
xcode3 logic_code18 logic_code19 logic_code20 logic_code21 logic_code22 logic_code23 dac_code18 dac_code19 dac_code20 dac_code21 dac_code22 dac_code23 code_pins code={code3}
xcode4 logic_code24 logic_code25 logic_code26 logic_code27 logic_code28 logic_code29 dac_code24 dac_code25 dac_code26 dac_code27 dac_code28 dac_code29 code_pins code={code4}
xcode5 logic_code30 logic_code31 logic_code32 logic_code33 logic_code34 logic_code35 dac_code30 dac_code31 dac_code32 dac_code33 dac_code34 dac_code35 code_pins code={code5}
xcode6 logic_code36 logic_code37 logic_code38 logic_code39 logic_code40 logic_code41 dac_code36 dac_code37 dac_code38 dac_code39 dac_code40 dac_code41 code_pins code={code6}
xcode7 logic_code42 logic_code43 logic_code44 logic_code45 logic_code46 logic_code47 dac_code42 dac_code43 dac_code44 dac_code45 dac_code46 dac_code47 code_pins code={code7}

.subckt code_pins logic0 logic1 logic2 logic3 logic4 logic5 pin0 pin1 pin2 pin3 pin4 pin5 params: code=37
xbit0 logic0 pin0 code_pin bit={floor(code) - 2*floor(code/2)}
xbit1 logic1 pin1 code_pin bit={floor(code/2) - 2*floor(code/4)}
xbit2 logic2 pin2 code_pin bit={floor(code/4) - 2*floor(code/8)}
xbit3 logic3 pin3 code_pin bit={floor(code/8) - 2*floor(code/16)}
xbit4 logic4 pin4 code_pin bit={floor(code/16) - 2*floor(code/32)}
xbit5 logic5 pin5 code_pin bit={floor(code/32) - 2*floor(code/64)}
.ends code_pins

.subckt code_pin logic pin params: bit=0
vheld held 0 {bit*vdd}
rlogic logic pin {trimmed ? 1g : 1k}
rheld held pin {trimmed ? 1k : 1g}
.ends code_pin
