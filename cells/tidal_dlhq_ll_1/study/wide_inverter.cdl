* candidate wide_inverter of the sizing study of tidal_dlhq_ll_1: chosen sizes with the D inverter's nMOS stack at 0.30 um
.subckt tidal_dlhq_ll_1 D GATE Q VDD VSS
*.PININFO D:I GATE:I Q:O VDD:B VSS:B
XMP1 gb GATE VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
XMN1 gb GATE VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP2 g gb VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
XMN2 g gb VSS VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1
XMP0 dn D VDD VDD sg13_lv_pmos w=0.40u l=0.30u ng=1 m=1
XMN0A dn D n0 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMN0B n0 D VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP3B p3 dn VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XMP3A sb gb p3 VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XMN3A sb g n3 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMN3B n3 dn VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP4 s sb VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XMN4A s sb n4 VSS sg13_lv_nmos w=0.35u l=0.13u ng=1 m=1
XMN4B n4 sb VSS VSS sg13_lv_nmos w=0.35u l=0.13u ng=1 m=1
XMP5B p5 s VDD VDD sg13_lv_pmos w=0.15u l=0.30u ng=1 m=1
XMP5A sb g p5 VDD sg13_lv_pmos w=0.15u l=0.30u ng=1 m=1
XMN5A sb gb n5 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMN5B n5 s VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP6 Q s VDD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
XMN6 Q s VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
.ends
