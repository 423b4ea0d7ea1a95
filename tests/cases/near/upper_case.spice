* expect: graded
* cards, names, nodes and ports in upper case
.SUBCKT UDAMP_OTA IN_POS IN_NEG OUT IBIAS EN VDD VSS
XM6 NBIAS NBIAS VSS VSS SG13_LV_NMOS W=4U L=4U NG=1 M=1
XM5 TAIL NBIAS VSS VSS SG13_LV_NMOS W=6U L=4U NG=2 M=1
XM7 OUT NBIAS VSS VSS SG13_LV_NMOS W=32U L=4U NG=8 M=1
XM1 N1 IN_NEG TAIL VSS SG13_LV_NMOS W=20U L=4U NG=5 M=1
XM2 X IN_POS TAIL VSS SG13_LV_NMOS W=20U L=4U NG=5 M=1
XM3 N1 N1 VDD VDD SG13_LV_PMOS W=8U L=1U NG=2 M=1
XM4 X N1 VDD VDD SG13_LV_PMOS W=8U L=1U NG=2 M=1
XM9 OUT X VDD VDD SG13_LV_PMOS W=128U L=0.5U NG=32 M=1
XRZ X CZ VSS RPPD W=0.5U L=6U B=0
XCC CZ OUT CAP_CMIM W=25U L=25U
XMEN_N EN_B EN VSS VSS SG13_LV_NMOS W=0.5U L=0.13U NG=1 M=1
XMEN_P EN_B EN VDD VDD SG13_LV_PMOS W=1U L=0.13U NG=1 M=1
XMSW_B IBIAS EN NBIAS VSS SG13_LV_NMOS W=2U L=0.13U NG=1 M=1
XMOFF_B NBIAS EN_B VSS VSS SG13_LV_NMOS W=1U L=0.13U NG=1 M=1
XMOFF_X X EN VDD VDD SG13_LV_PMOS W=1U L=0.13U NG=1 M=1
.ENDS UDAMP_OTA
.END
