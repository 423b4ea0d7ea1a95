* Schematic of the PEX test cell drawn by make_test_gds.py (same devices, same ports).
.subckt udamp_ota in_pos in_neg out ibias en vdd vss
XMN out in_pos vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XMP out en vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XR out ibias vss rppd w=0.5u l=2u b=0
XC in_neg out cap_cmim w=5u l=5u
.ends
