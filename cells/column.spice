* 64-row column: eight tile8 above the periphery, row 0 next to it
* the drawn column replaces this netlist in simulation, so it carries no wire loads

.subckt column RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWL16 RWL17 RWL18 RWL19 RWL20 RWL21 RWL22 RWL23 RWL24 RWL25 RWL26 RWL27 RWL28 RWL29 RWL30 RWL31
+ RWL32 RWL33 RWL34 RWL35 RWL36 RWL37 RWL38 RWL39 RWL40 RWL41 RWL42 RWL43 RWL44 RWL45 RWL46 RWL47
+ RWL48 RWL49 RWL50 RWL51 RWL52 RWL53 RWL54 RWL55 RWL56 RWL57 RWL58 RWL59 RWL60 RWL61 RWL62 RWL63
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WWL16 WWL17
+ WWL18 WWL19 WWL20 WWL21 WWL22 WWL23 WWL24 WWL25 WWL26 WWL27 WWL28 WWL29 WWL30 WWL31 WWL32 WWL33
+ WWL34 WWL35 WWL36 WWL37 WWL38 WWL39 WWL40 WWL41 WWL42 WWL43 WWL44 WWL45 WWL46 WWL47 WWL48 WWL49
+ WWL50 WWL51 WWL52 WWL53 WWL54 WWL55 WWL56 WWL57 WWL58 WWL59 WWL60 WWL61 WWL62 WWL63 PCHB WE D
+ WA STROBE DOUT RBL VDD VSS

xperiphery PCHB WE D WA STROBE RBL WBL WBLB DOUT VDD VSS periphery

* tile k holds rows 8k to 8k+7
xtile0 RBL WBL WBLB RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6
+ WWL7 VDD VSS tile8
xtile1 RBL WBL WBLB RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL8 WWL9 WWL10 WWL11 WWL12
+ WWL13 WWL14 WWL15 VDD VSS tile8
xtile2 RBL WBL WBLB RWL16 RWL17 RWL18 RWL19 RWL20 RWL21 RWL22 RWL23 WWL16 WWL17 WWL18 WWL19
+ WWL20 WWL21 WWL22 WWL23 VDD VSS tile8
xtile3 RBL WBL WBLB RWL24 RWL25 RWL26 RWL27 RWL28 RWL29 RWL30 RWL31 WWL24 WWL25 WWL26 WWL27
+ WWL28 WWL29 WWL30 WWL31 VDD VSS tile8
xtile4 RBL WBL WBLB RWL32 RWL33 RWL34 RWL35 RWL36 RWL37 RWL38 RWL39 WWL32 WWL33 WWL34 WWL35
+ WWL36 WWL37 WWL38 WWL39 VDD VSS tile8
xtile5 RBL WBL WBLB RWL40 RWL41 RWL42 RWL43 RWL44 RWL45 RWL46 RWL47 WWL40 WWL41 WWL42 WWL43
+ WWL44 WWL45 WWL46 WWL47 VDD VSS tile8
xtile6 RBL WBL WBLB RWL48 RWL49 RWL50 RWL51 RWL52 RWL53 RWL54 RWL55 WWL48 WWL49 WWL50 WWL51
+ WWL52 WWL53 WWL54 WWL55 VDD VSS tile8
xtile7 RBL WBL WBLB RWL56 RWL57 RWL58 RWL59 RWL60 RWL61 RWL62 RWL63 WWL56 WWL57 WWL58 WWL59
+ WWL60 WWL61 WWL62 WWL63 VDD VSS tile8
.ends
