* sram_col: the periphery of one column of sram16x16: precharge and equaliser, write driver,
* sense amplifier and output latch, one instance each.
* Hand-written. Ports: BL BLB PCHB SAE WEN DIN DOUT VDD VSS
*   PCHB: low during PCH. WEN: high during WLA of a write; its low level is the assist node in
*   reads. SAE: high during phase SAE. DIN: data to write. DOUT: the stored Q of the read word.
*   The blocks are leaf cells of their own, included by the deck.
.subckt sram_col BL BLB PCHB SAE WEN DIN DOUT VDD VSS
xpch BL BLB PCHB VDD sram_precharge
xwd  BL BLB DIN WEN VDD VSS sram_wdrv
xsa  BL BLB SAE SO SOB VDD VSS sram_senseamp
xdo  SO SOB DOUT VDD VSS sram_dout
.ends sram_col
