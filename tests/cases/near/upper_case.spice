* expect: graded
* cards, names, nodes and ports in upper case
.SUBCKT UDAMP_OTA IN_POS IN_NEG OUT IBIAS EN VDD VSS
XRCAS IBIAS D6 VSS RPPD W=0.5U L=22U B=0
XM6 D6 NBIAS S6 VSS SG13_LV_NMOS W=16U L=2U NG=4 M=1
XM5 TAIL_SRC NBIAS S5 VSS SG13_LV_NMOS W=24U L=2U NG=6 M=1
XM5_CAS TAIL IBIAS TAIL_SRC VSS SG13_LV_NMOS W=48U L=1U NG=12 M=1
XM7 OUT_SRC NBIAS S7 VSS SG13_LV_NMOS W=128U L=2U NG=32 M=1
XM7_CAS OUT IBIAS OUT_SRC VSS SG13_LV_NMOS W=256U L=1U NG=64 M=1
XM1 N1 IN_NEG TAIL VSS SG13_LV_NMOS W=20U L=4U NG=4 M=1
XM2 X IN_POS TAIL VSS SG13_LV_NMOS W=20U L=4U NG=4 M=1
XMD1 VSS VSS VSS VSS SG13_LV_NMOS W=5U L=4U NG=1 M=1
XMD2 VSS VSS VSS VSS SG13_LV_NMOS W=5U L=4U NG=1 M=1
XM3 N1 N1 VDD VDD SG13_LV_PMOS W=21U L=1U NG=6 M=1
XM4 X N1 VDD VDD SG13_LV_PMOS W=21U L=1U NG=6 M=1
XM9 OUT X VDD VDD SG13_LV_PMOS W=128U L=0.5U NG=32 M=1
XRZ X CZ VSS RPPD W=0.5U L=14U B=0
XCC CZ OUT CAP_CMIM W=27U L=27U
XMEN_N EN_B EN VSS VSS SG13_LV_NMOS W=0.15U L=0.13U NG=1 M=1
XMEN_P EN_B EN VDD VDD SG13_LV_PMOS W=1U L=0.13U NG=1 M=1
XMSW_B D6 EN NBIAS VSS SG13_LV_NMOS W=0.3U L=0.13U NG=1 M=1
XMOFF_B NBIAS EN_B VSS VSS SG13_LV_NMOS W=1U L=0.13U NG=1 M=1
XMOFF_X X EN VDD VDD SG13_LV_PMOS W=1U L=0.13U NG=1 M=1
XMFOOT_6 S6 EN VSS VSS SG13_LV_NMOS W=2U L=0.13U NG=1 M=1
XMFOOT_5 S5 EN VSS VSS SG13_LV_NMOS W=3U L=0.13U NG=1 M=1
XMFOOT_7 S7 EN VSS VSS SG13_LV_NMOS W=16U L=0.13U NG=4 M=1
.ENDS UDAMP_OTA
.END
