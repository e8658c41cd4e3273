* two cells with supplies between inputs and outputs, as in the kit
.subckt lib__nand2_1 A B VGND VNB VPB VPWR Y
.ends
.subckt lib__dfrtn_1 CLK_N D RESET_B VGND VNB VPB VPWR Q
.ends
