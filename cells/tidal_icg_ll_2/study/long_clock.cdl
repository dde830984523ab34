* candidate long_clock of the sizing study of tidal_icg_ll_2: NAND2 CLK pMOS 1.00 um at L = 0.30 um
.subckt tidal_icg_ll_2 CLK E GCLK VDD VSS
*.PININFO CLK:I E:I GCLK:O VDD:B VSS:B
XMP0 cb CLK VDD VDD sg13_lv_pmos w=0.30u l=0.30u ng=1 m=1
XMN0 cb CLK VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP6 cbb cb VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMN6 cbb cb VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XMP1B p1 E VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMP1A sb cbb p1 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMN1A sb cb n1 VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1
XMN1B n1 E VSS VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1
XMP2 s sb VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMN2A s sb n2 VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1
XMN2B n2 sb VSS VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1
XMP3B p3 s VDD VDD sg13_lv_pmos w=0.15u l=0.30u ng=1 m=1
XMP3A sb cb p3 VDD sg13_lv_pmos w=0.15u l=0.30u ng=1 m=1
XMN3A sb cbb n3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMN3B n3 s VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP4A nc CLK VDD VDD sg13_lv_pmos w=1.00u l=0.30u ng=1 m=1
XMP4B nc s VDD VDD sg13_lv_pmos w=0.15u l=0.30u ng=1 m=1
XMN4A nc CLK n4 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMN4B n4 s VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP5 GCLK nc VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XMN5 GCLK nc VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
.ends
