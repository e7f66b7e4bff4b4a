* macro_tb.inc: the surroundings of the macro xmac (sequencer and core) in access, pattern, avgcur.
* Hand-written; the deck instantiates xmac. The supply is the source vdd (its current is the
* macro's); every pin is driven by the deck's stimulus (PWL behind 1 kohm). Each DOUT is loaded as
* the user's logic would load it: about 130 um of Metal2 to a kit sg13g2_buf_1 (est.: 0.15 fF/um,
* 20 fF, as a pi of 10 fF, 65 ohm at about 0.1 ohm/square over 0.2 um, 10 fF), and that buffer
* drives its own next stage (5 fF: a gate and a short wire). A buffer driving nothing left its
* inner node stiff: the access run at fs_hot, 1.32 V stopped there on "timestep too small"
* (doc/design-notes.md).
.include $ROOT/netlist/sram_array.sp
.include $ROOT/netlist/sram_col.sp
.include $ROOT/netlist/sram_core.sp
.include $ROOT/netlist/sram16x16.sp
vdd vdd 0 {vdd}
* the DOUT loads (the user's logic) have a supply of their own, so I(vdd) is the macro's alone
vddl vddl 0 {vdd}
xl0 dl0 dw0 vddl 0 sg13g2_buf_1
rw0 dout0 dw0 65
cww0 dw0 0 10f
cdl0 dl0 0 5f
xl1 dl1 dw1 vddl 0 sg13g2_buf_1
rw1 dout1 dw1 65
cww1 dw1 0 10f
cdl1 dl1 0 5f
xl2 dl2 dw2 vddl 0 sg13g2_buf_1
rw2 dout2 dw2 65
cww2 dw2 0 10f
cdl2 dl2 0 5f
xl3 dl3 dw3 vddl 0 sg13g2_buf_1
rw3 dout3 dw3 65
cww3 dw3 0 10f
cdl3 dl3 0 5f
xl4 dl4 dw4 vddl 0 sg13g2_buf_1
rw4 dout4 dw4 65
cww4 dw4 0 10f
cdl4 dl4 0 5f
xl5 dl5 dw5 vddl 0 sg13g2_buf_1
rw5 dout5 dw5 65
cww5 dw5 0 10f
cdl5 dl5 0 5f
xl6 dl6 dw6 vddl 0 sg13g2_buf_1
rw6 dout6 dw6 65
cww6 dw6 0 10f
cdl6 dl6 0 5f
xl7 dl7 dw7 vddl 0 sg13g2_buf_1
rw7 dout7 dw7 65
cww7 dw7 0 10f
cdl7 dl7 0 5f
xl8 dl8 dw8 vddl 0 sg13g2_buf_1
rw8 dout8 dw8 65
cww8 dw8 0 10f
cdl8 dl8 0 5f
xl9 dl9 dw9 vddl 0 sg13g2_buf_1
rw9 dout9 dw9 65
cww9 dw9 0 10f
cdl9 dl9 0 5f
xl10 dl10 dw10 vddl 0 sg13g2_buf_1
rw10 dout10 dw10 65
cww10 dw10 0 10f
cdl10 dl10 0 5f
xl11 dl11 dw11 vddl 0 sg13g2_buf_1
rw11 dout11 dw11 65
cww11 dw11 0 10f
cdl11 dl11 0 5f
xl12 dl12 dw12 vddl 0 sg13g2_buf_1
rw12 dout12 dw12 65
cww12 dw12 0 10f
cdl12 dl12 0 5f
xl13 dl13 dw13 vddl 0 sg13g2_buf_1
rw13 dout13 dw13 65
cww13 dw13 0 10f
cdl13 dl13 0 5f
xl14 dl14 dw14 vddl 0 sg13g2_buf_1
rw14 dout14 dw14 65
cww14 dw14 0 10f
cdl14 dl14 0 5f
xl15 dl15 dw15 vddl 0 sg13g2_buf_1
rw15 dout15 dw15 65
cww15 dw15 0 10f
cdl15 dl15 0 5f
cwd0 dout0 0 10f
cwd1 dout1 0 10f
cwd2 dout2 0 10f
cwd3 dout3 0 10f
cwd4 dout4 0 10f
cwd5 dout5 0 10f
cwd6 dout6 0 10f
cwd7 dout7 0 10f
cwd8 dout8 0 10f
cwd9 dout9 0 10f
cwd10 dout10 0 10f
cwd11 dout11 0 10f
cwd12 dout12 0 10f
cwd13 dout13 0 10f
cwd14 dout14 0 10f
cwd15 dout15 0 10f
