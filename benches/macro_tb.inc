* macro_tb.inc: the surroundings of the macro xmac (sequencer and core) in access, pattern, avgcur.
* Hand-written; the deck instantiates xmac. The supply is the source vdd (its current is the
* macro's); every pin is driven by the deck's stimulus (PWL behind 1 kohm); each DOUT drives a kit
* sg13g2_buf_1, its next stage, through an estimated 20 fF of wire (about 130 um of Metal2 at
* 0.15 fF/um to the user's logic).
.include $ROOT/netlist/sram_array.sp
.include $ROOT/netlist/sram_col.sp
.include $ROOT/netlist/sram_core.sp
.include $ROOT/netlist/sram16x16.sp
vdd vdd 0 {vdd}
* the DOUT loads (the user's logic) have a supply of their own, so I(vdd) is the macro's alone
vddl vddl 0 {vdd}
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
