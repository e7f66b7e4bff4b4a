* sram_col: the periphery of one column: precharge, write driver, sense amplifier, output latch.
.subckt sram_col BL BLB PCHB SAE WEN DIN DOUT VDD VSS
xpch BL BLB PCHB VDD sram_precharge
xwd  BL BLB DIN WEN VDD VSS sram_wdrv
xsa  BL BLB SAE SO SOB VDD VSS sram_senseamp
xdo  SO SOB DOUT VDD VSS sram_dout
.ends sram_col
