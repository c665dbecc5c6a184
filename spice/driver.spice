* ---------------------------------------------------------------------------
* driver.spice  latched make-before-break switch driver
* ---------------------------------------------------------------------------
.subckt driver DVDD VSS CLK CLKB P N GP GN
.param late_width=0.9u

* ----------------------------------------------------------- master latch, P
* The keeper inverter is long and narrow so that the transmission gate
* overwrites it from P while CLK is high.
Xp_pass_n   P       CLK     mp     VSS  sg13_lv_nmos w=0.3u  l=0.13u      $ beats keeper
Xp_pass_p   P       CLKB    mp     DVDD sg13_lv_pmos w=0.3u  l=0.13u      $ beats keeper
Xp_fwd_n    mpb     mp      VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u      $ minimum
Xp_fwd_p    mpb     mp      DVDD   DVDD sg13_lv_pmos w=0.3u  l=0.13u      $ minimum
Xp_keep_n   mp      mpb     VSS    VSS  sg13_lv_nmos w=0.15u l=0.5u       $ weak keeper
Xp_keep_p   mp      mpb     DVDD   DVDD sg13_lv_pmos w=0.15u l=0.5u       $ weak keeper

* ----------------------------------------------------------- output latch, P
* Clocked inverter with the clock devices next to the output, so the data
* side is settled before the falling edge.
Xp_data_p   p_hi    mpb     DVDD   DVDD sg13_lv_pmos w=1.2u  l=0.13u      $ critical rise
Xp_clock_p  p_slave CLK     p_hi   DVDD sg13_lv_pmos w=1.2u  l=0.13u      $ critical rise
Xp_clock_n  p_slave CLKB    p_lo   VSS  sg13_lv_nmos w=0.5u  l=0.13u      $ falling edge waits anyway
Xp_data_n   p_lo    mpb     VSS    VSS  sg13_lv_nmos w=0.5u  l=0.13u      $ falling edge waits anyway

* ----------------------------------------------------------- gate stage, P
* p_drive falls fast and rises through a weak PMOS, so a rising GP goes at
* once and a falling GP waits until the other pair's gate is near DVDD.
* late_width sets that wait: 82 ps of overlap at tt, 54 ps at ff_cold.
Xp_late_p   p_drive p_slave DVDD   DVDD sg13_lv_pmos w={late_width} l=0.13u
Xp_late_n   p_drive p_slave VSS    VSS  sg13_lv_nmos w=2.5u  l=0.13u      $ fast fall of p_drive
Xp_out_p    GP      p_drive DVDD   DVDD sg13_lv_pmos w=10u   l=0.13u ng=2 $ rise 72 ps at ss_hot
Xp_out_n    GP      p_drive VSS    VSS  sg13_lv_nmos w=3u    l=0.13u ng=2 $ fall after the wait

* ----------------------------------------------------------- master latch, N
Xn_pass_n   N       CLK     mn     VSS  sg13_lv_nmos w=0.3u  l=0.13u
Xn_pass_p   N       CLKB    mn     DVDD sg13_lv_pmos w=0.3u  l=0.13u
Xn_fwd_n    mnb     mn      VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u
Xn_fwd_p    mnb     mn      DVDD   DVDD sg13_lv_pmos w=0.3u  l=0.13u
Xn_keep_n   mn      mnb     VSS    VSS  sg13_lv_nmos w=0.15u l=0.5u
Xn_keep_p   mn      mnb     DVDD   DVDD sg13_lv_pmos w=0.15u l=0.5u

* ----------------------------------------------------------- output latch, N
Xn_data_p   n_hi    mnb     DVDD   DVDD sg13_lv_pmos w=1.2u  l=0.13u
Xn_clock_p  n_slave CLK     n_hi   DVDD sg13_lv_pmos w=1.2u  l=0.13u
Xn_clock_n  n_slave CLKB    n_lo   VSS  sg13_lv_nmos w=0.5u  l=0.13u
Xn_data_n   n_lo    mnb     VSS    VSS  sg13_lv_nmos w=0.5u  l=0.13u

* ----------------------------------------------------------- gate stage, N
Xn_late_p   n_drive n_slave DVDD   DVDD sg13_lv_pmos w={late_width} l=0.13u
Xn_late_n   n_drive n_slave VSS    VSS  sg13_lv_nmos w=2.5u  l=0.13u
Xn_out_p    GN      n_drive DVDD   DVDD sg13_lv_pmos w=10u   l=0.13u ng=2
Xn_out_n    GN      n_drive VSS    VSS  sg13_lv_nmos w=3u    l=0.13u ng=2

.ends driver
