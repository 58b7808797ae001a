* 64-row column: eight tile8 above the periphery, row 0 next to it

* wire loads are estimates until the column is drawn
* cell 2.6 um along the bitlines and 4 um along the wordlines, so a tile is 20.8 um and the column 166 um
* RBL, WBL and WBLB on met2 at about 0.2 fF/um with neighbours, 0.125 ohm/sq at 0.14 um width
* each tile segment is a pi of 4.2 fF and 19 ohm, the periphery link 5 um of the same wire

.subckt column RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWL16 RWL17 RWL18 RWL19 RWL20 RWL21 RWL22 RWL23 RWL24 RWL25 RWL26 RWL27 RWL28 RWL29 RWL30 RWL31
+ RWL32 RWL33 RWL34 RWL35 RWL36 RWL37 RWL38 RWL39 RWL40 RWL41 RWL42 RWL43 RWL44 RWL45 RWL46 RWL47
+ RWL48 RWL49 RWL50 RWL51 RWL52 RWL53 RWL54 RWL55 RWL56 RWL57 RWL58 RWL59 RWL60 RWL61 RWL62 RWL63
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WWL16 WWL17
+ WWL18 WWL19 WWL20 WWL21 WWL22 WWL23 WWL24 WWL25 WWL26 WWL27 WWL28 WWL29 WWL30 WWL31 WWL32 WWL33
+ WWL34 WWL35 WWL36 WWL37 WWL38 WWL39 WWL40 WWL41 WWL42 WWL43 WWL44 WWL45 WWL46 WWL47 WWL48 WWL49
+ WWL50 WWL51 WWL52 WWL53 WWL54 WWL55 WWL56 WWL57 WWL58 WWL59 WWL60 WWL61 WWL62 WWL63 PCHB WE D
+ STROBE DOUT RBL VDD VSS

* periphery and its link to tile 0
xperiphery PCHB WE D STROBE RBL WBL WBLB DOUT VDD VSS periphery
rrbl_link RBL rbl_0 0.6
crbl_link RBL VSS 1f
rwbl_link WBL wbl_0 0.6
cwbl_link WBL VSS 1f
rwblb_link WBLB wblb_0 0.6
cwblb_link WBLB VSS 1f

* tiles, tile k holds rows 8k to 8k+7
xtile0 rbl_0 wbl_0 wblb_0 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6
+ WWL7 VDD VSS tile8
xtile1 rbl_1 wbl_1 wblb_1 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL8 WWL9 WWL10 WWL11 WWL12
+ WWL13 WWL14 WWL15 VDD VSS tile8
xtile2 rbl_2 wbl_2 wblb_2 RWL16 RWL17 RWL18 RWL19 RWL20 RWL21 RWL22 RWL23 WWL16 WWL17 WWL18 WWL19
+ WWL20 WWL21 WWL22 WWL23 VDD VSS tile8
xtile3 rbl_3 wbl_3 wblb_3 RWL24 RWL25 RWL26 RWL27 RWL28 RWL29 RWL30 RWL31 WWL24 WWL25 WWL26 WWL27
+ WWL28 WWL29 WWL30 WWL31 VDD VSS tile8
xtile4 rbl_4 wbl_4 wblb_4 RWL32 RWL33 RWL34 RWL35 RWL36 RWL37 RWL38 RWL39 WWL32 WWL33 WWL34 WWL35
+ WWL36 WWL37 WWL38 WWL39 VDD VSS tile8
xtile5 rbl_5 wbl_5 wblb_5 RWL40 RWL41 RWL42 RWL43 RWL44 RWL45 RWL46 RWL47 WWL40 WWL41 WWL42 WWL43
+ WWL44 WWL45 WWL46 WWL47 VDD VSS tile8
xtile6 rbl_6 wbl_6 wblb_6 RWL48 RWL49 RWL50 RWL51 RWL52 RWL53 RWL54 RWL55 WWL48 WWL49 WWL50 WWL51
+ WWL52 WWL53 WWL54 WWL55 VDD VSS tile8
xtile7 rbl_7 wbl_7 wblb_7 RWL56 RWL57 RWL58 RWL59 RWL60 RWL61 RWL62 RWL63 WWL56 WWL57 WWL58 WWL59
+ WWL60 WWL61 WWL62 WWL63 VDD VSS tile8

* bitline segments between tiles
crbl_0a rbl_0 VSS 2.08f
rrbl_0 rbl_0 rbl_1 19
crbl_0b rbl_1 VSS 2.08f
cwbl_0a wbl_0 VSS 2.08f
rwbl_0 wbl_0 wbl_1 19
cwbl_0b wbl_1 VSS 2.08f
cwblb_0a wblb_0 VSS 2.08f
rwblb_0 wblb_0 wblb_1 19
cwblb_0b wblb_1 VSS 2.08f
crbl_1a rbl_1 VSS 2.08f
rrbl_1 rbl_1 rbl_2 19
crbl_1b rbl_2 VSS 2.08f
cwbl_1a wbl_1 VSS 2.08f
rwbl_1 wbl_1 wbl_2 19
cwbl_1b wbl_2 VSS 2.08f
cwblb_1a wblb_1 VSS 2.08f
rwblb_1 wblb_1 wblb_2 19
cwblb_1b wblb_2 VSS 2.08f
crbl_2a rbl_2 VSS 2.08f
rrbl_2 rbl_2 rbl_3 19
crbl_2b rbl_3 VSS 2.08f
cwbl_2a wbl_2 VSS 2.08f
rwbl_2 wbl_2 wbl_3 19
cwbl_2b wbl_3 VSS 2.08f
cwblb_2a wblb_2 VSS 2.08f
rwblb_2 wblb_2 wblb_3 19
cwblb_2b wblb_3 VSS 2.08f
crbl_3a rbl_3 VSS 2.08f
rrbl_3 rbl_3 rbl_4 19
crbl_3b rbl_4 VSS 2.08f
cwbl_3a wbl_3 VSS 2.08f
rwbl_3 wbl_3 wbl_4 19
cwbl_3b wbl_4 VSS 2.08f
cwblb_3a wblb_3 VSS 2.08f
rwblb_3 wblb_3 wblb_4 19
cwblb_3b wblb_4 VSS 2.08f
crbl_4a rbl_4 VSS 2.08f
rrbl_4 rbl_4 rbl_5 19
crbl_4b rbl_5 VSS 2.08f
cwbl_4a wbl_4 VSS 2.08f
rwbl_4 wbl_4 wbl_5 19
cwbl_4b wbl_5 VSS 2.08f
cwblb_4a wblb_4 VSS 2.08f
rwblb_4 wblb_4 wblb_5 19
cwblb_4b wblb_5 VSS 2.08f
crbl_5a rbl_5 VSS 2.08f
rrbl_5 rbl_5 rbl_6 19
crbl_5b rbl_6 VSS 2.08f
cwbl_5a wbl_5 VSS 2.08f
rwbl_5 wbl_5 wbl_6 19
cwbl_5b wbl_6 VSS 2.08f
cwblb_5a wblb_5 VSS 2.08f
rwblb_5 wblb_5 wblb_6 19
cwblb_5b wblb_6 VSS 2.08f
crbl_6a rbl_6 VSS 2.08f
rrbl_6 rbl_6 rbl_7 19
crbl_6b rbl_7 VSS 2.08f
cwbl_6a wbl_6 VSS 2.08f
rwbl_6 wbl_6 wbl_7 19
cwbl_6b wbl_7 VSS 2.08f
cwblb_6a wblb_6 VSS 2.08f
rwblb_6 wblb_6 wblb_7 19
cwblb_6b wblb_7 VSS 2.08f
crbl_7a rbl_7 VSS 2.08f
rrbl_7 rbl_7 rbl_top 19
crbl_7b rbl_top VSS 2.08f
cwbl_7a wbl_7 VSS 2.08f
rwbl_7 wbl_7 wbl_top 19
cwbl_7b wbl_top VSS 2.08f
cwblb_7a wblb_7 VSS 2.08f
rwblb_7 wblb_7 wblb_top 19
cwblb_7b wblb_top VSS 2.08f
.ends
