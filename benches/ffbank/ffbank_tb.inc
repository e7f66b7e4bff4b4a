* ffbank_tb.inc: the flip-flop bank as its benches use it.
* The supply vdd is the bank's alone; each DOUT drives a kit sg13g2_buf_1 (its next stage) on a supply
* of its own through an estimated 20 fF of wire, as the macro's DOUT in its whole-circuit benches.
* The repeated instance lines were typed out by a short script while writing; maintained by hand.
.include $ROOT/benches/ffbank/ffbank.sp
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
xbank vdd 0 clk rst_n we a0 a1 a2 a3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ ffbank
xl0 dl0 dout0 vddl 0 sg13g2_buf_1
xl1 dl1 dout1 vddl 0 sg13g2_buf_1
xl2 dl2 dout2 vddl 0 sg13g2_buf_1
xl3 dl3 dout3 vddl 0 sg13g2_buf_1
xl4 dl4 dout4 vddl 0 sg13g2_buf_1
xl5 dl5 dout5 vddl 0 sg13g2_buf_1
xl6 dl6 dout6 vddl 0 sg13g2_buf_1
xl7 dl7 dout7 vddl 0 sg13g2_buf_1
xl8 dl8 dout8 vddl 0 sg13g2_buf_1
xl9 dl9 dout9 vddl 0 sg13g2_buf_1
xl10 dl10 dout10 vddl 0 sg13g2_buf_1
xl11 dl11 dout11 vddl 0 sg13g2_buf_1
xl12 dl12 dout12 vddl 0 sg13g2_buf_1
xl13 dl13 dout13 vddl 0 sg13g2_buf_1
xl14 dl14 dout14 vddl 0 sg13g2_buf_1
xl15 dl15 dout15 vddl 0 sg13g2_buf_1
cwd0 dout0 0 20f
cwd1 dout1 0 20f
cwd2 dout2 0 20f
cwd3 dout3 0 20f
cwd4 dout4 0 20f
cwd5 dout5 0 20f
cwd6 dout6 0 20f
cwd7 dout7 0 20f
cwd8 dout8 0 20f
cwd9 dout9 0 20f
cwd10 dout10 0 20f
cwd11 dout11 0 20f
cwd12 dout12 0 20f
cwd13 dout13 0 20f
cwd14 dout14 0 20f
cwd15 dout15 0 20f
