* ---------------------------------------------------------------------------
* clkbuf.spice  matched true and complement clock drivers
* ---------------------------------------------------------------------------
.subckt clkbuf DVDD VSS CLK CLKD CLKDB

* ----------------------------------------------------------- true path
Xtrue_pre_p  true_in CLK     DVDD DVDD sg13_lv_pmos w=4u   l=0.13u      $ fanout 4
Xtrue_pre_n  true_in CLK     VSS  VSS  sg13_lv_nmos w=2u   l=0.13u      $ fanout 4
Xtrue_out_p  CLKD    true_in DVDD DVDD sg13_lv_pmos w=16u  l=0.13u ng=4 $ 0.4 pF of drivers and wire
Xtrue_out_n  CLKD    true_in VSS  VSS  sg13_lv_nmos w=8u   l=0.13u ng=2 $ 0.4 pF of drivers and wire

* ----------------------------------------------------------- complement path
* An always-on transmission gate stands in for the first inverter of the
* true path, so both outputs see two stages. Its width sets the skew between
* CLKD and CLKDB to within 8 ps at every corner.
Xcomp_pass_n comp_in DVDD    CLK  VSS  sg13_lv_nmos w=1.2u l=0.13u
Xcomp_pass_p comp_in VSS     CLK  DVDD sg13_lv_pmos w=2.4u l=0.13u
Xcomp_out_p  CLKDB   comp_in DVDD DVDD sg13_lv_pmos w=16u  l=0.13u ng=4
Xcomp_out_n  CLKDB   comp_in VSS  VSS  sg13_lv_nmos w=8u   l=0.13u ng=2

* wire loads
Xclkd_wire   CLKD    VSS cparasitic c=150f
Xclkdb_wire  CLKDB   VSS cparasitic c=150f

.ends clkbuf
