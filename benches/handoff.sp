handoff: one unary cell through same-side and opposite-side handoffs
* ---------------------------------------------------------------------------
* handoff.sp  quad-switch handoff of one unary cell
* ---------------------------------------------------------------------------
.param vdd=1.2 dvdd=1.2
.param period=10n first_rise=2n

* ----------------------------------------------------------- supplies
* Each block has its own DVDD source so that its power can be read.
Vavdd      avdd        0 {vdd}
Vdvdd_a    dvdd_a      0 {dvdd}
Vdvdd_b    dvdd_b      0 {dvdd}
Vdvdd_clk  dvdd_clk    0 {dvdd}

* ----------------------------------------------------------- bias
* The macro's own bias and trim at code 16, with IREF into its bench sink. The
* gates of the rest of the array load VBN, and its other 35 cascodes VCAS.
Iiref      iref 0 100u
Riref      iref 0 1meg
Ciref      iref 0 2p
Vtrim_low  trim_low  0 0
Vtrim_high trim_high 0 {vdd}
Xbias      avdd 0 iref itrim pref vbn vcas bias
Xtrim      avdd 0 pref trim_low trim_low trim_low trim_low trim_high itrim trim_dac
Xvbn_load  vbn  0 cparasitic c=30p
Xvcas_load vcas 0 cparasitic c=1.5p

* ----------------------------------------------------------- unit sources
Xunit1  src vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xunit2  src vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xunit3  src vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xunit4  src vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xunit5  src vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xunit6  src vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xunit7  src vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xunit8  src vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xunit9  src vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xunit10 src vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xunit11 src vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xunit12 src vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xunit13 src vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xunit14 src vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xunit15 src vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xunit16 src vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xunit17 src vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xunit18 src vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xunit19 src vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xunit20 src vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xunit21 src vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xunit22 src vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xunit23 src vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xunit24 src vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xunit25 src vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xunit26 src vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xunit27 src vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xunit28 src vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xunit29 src vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xunit30 src vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xunit31 src vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xunit32 src vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
* The drawn array's budget for a unary drain net's wiring (row drain_excess of cs_array)
Xdrain_track src 0 cparasitic c=100f

* ----------------------------------------------------------- cell and drivers
Xcell  src vcas gap gan gbp gbn ioutp ioutn 0 dac_cell units=32
Xdrva  dvdd_a 0 clkd clkdb ap an gap gan driver
Xdrvb  dvdd_b 0 clkd clkdb bp bn gbp gbn driver

* ----------------------------------------------------------- clock
* The other 70 drivers load the clock as a lumped capacitance of 3.05 fF on
* CLKD and 2.27 fF on CLKDB each, from the charge that one driver draws on a
* clock edge at tt.
Vclock     clock_source 0 pulse(0 {dvdd} {first_rise} 100p 100p {period/2-100p} {period})
Rclock     clock_source clk 50
Xclkbuf    dvdd_clk 0 clk clkd clkdb clkbuf
Xclkd_load  clkd  0 cparasitic c=213f
Xclkdb_load clkdb 0 cparasitic c=159f

* ----------------------------------------------------------- outputs
Rload_p    avdd  sense_p 25
Vsense_p   sense_p ioutp 0
Cpad_p     ioutp 0 1p
Rload_n    avdd  sense_n 25
Vsense_n   sense_n ioutn 0
Cpad_n     ioutn 0 1p

* ----------------------------------------------------------- data
* The decoder register updates 200 ps after each rising edge, so each value
* reaches the gates at the next falling edge. Handoffs at the falling edges
* 1 to 8: AP-BP, BP-AN, AN-BN, BN-AP, AP-BN, BN-AN, AN-BP, BP-AP.
Vap  ap_source 0 pwl(0 {dvdd} 2.2n {dvdd} 2.26n 0 32.2n 0 32.26n {dvdd} 42.2n {dvdd} 42.26n 0 72.2n 0 72.26n {dvdd})
Van  an_source 0 pwl(0 0 12.2n 0 12.26n {dvdd} 22.2n {dvdd} 22.26n 0 52.2n 0 52.26n {dvdd} 62.2n {dvdd} 62.26n 0)
Vbp  bp_source 0 pwl(0 0 2.2n 0 2.26n {dvdd} 12.2n {dvdd} 12.26n 0 62.2n 0 62.26n {dvdd} 72.2n {dvdd} 72.26n 0)
Vbn  bn_source 0 pwl(0 0 22.2n 0 22.26n {dvdd} 32.2n {dvdd} 32.26n 0 42.2n 0 42.26n {dvdd} 52.2n {dvdd} 52.26n 0)
Rap  ap_source ap 1k
Ran  an_source an 1k
Rbp  bp_source bp 1k
Rbn  bn_source bn 1k

* ----------------------------------------------------------- initial state
* Pair A holds AP = 1 before the first falling edge.
* The latch nodes are held by .ic during the operating point, since a nodeset
* is lost when ngspice falls back to gmin stepping (seen at ss_cold).
.ic v(xdrva.mp)={dvdd} v(xdrva.mpb)=0 v(xdrva.mn)=0 v(xdrva.mnb)={dvdd}
.ic v(xdrvb.mp)=0 v(xdrvb.mpb)={dvdd} v(xdrvb.mn)=0 v(xdrvb.mnb)={dvdd}
.nodeset v(vbn)=0.45 v(itrim)=0.45 v(vcas)=0.67 v(iref)=0.69 v(pref)=0.69 v(src)=0.30

.save v(src) v(xcell.tail) v(vcas) v(vbn) v(gap) v(gan) v(gbp) v(gbn) v(clk) v(clkd) v(clkdb)
.save i(vdvdd_a) i(vdvdd_b) i(vdvdd_clk) i(vsense_p) i(vsense_n)
.tran 20p 88n

* ----------------------------------------------------------- tail and headroom
* Each window opens 0.5 ns before a falling edge and closes 2.5 ns after it.
.meas tran tail1 min v(xcell.tail) from=6.5n  to=9.5n
.meas tran tail2 min v(xcell.tail) from=16.5n to=19.5n
.meas tran tail3 min v(xcell.tail) from=26.5n to=29.5n
.meas tran tail4 min v(xcell.tail) from=36.5n to=39.5n
.meas tran tail5 min v(xcell.tail) from=46.5n to=49.5n
.meas tran tail6 min v(xcell.tail) from=56.5n to=59.5n
.meas tran tail7 min v(xcell.tail) from=66.5n to=69.5n
.meas tran tail8 min v(xcell.tail) from=76.5n to=79.5n
.meas tran tail_same_min_v     param='min(min(tail1, tail3), min(tail6, tail8))'
.meas tran tail_opposite_min_v param='min(min(tail2, tail4), min(tail5, tail7))'
.meas tran tail_min_v          param='min(tail_same_min_v, tail_opposite_min_v)'
.meas tran tail_steady_v       find v(xcell.tail) at=5n
.meas tran cascode_vds_min_v   min par('v(xcell.tail) - v(src)') from=5n to=85n
.meas tran unit_drain_min_v    min v(src) from=5n to=85n
.meas tran unit_drain_v        find v(src) at=5n

* ----------------------------------------------------------- gate timing
.meas tran delay1 trig v(clkd) val={dvdd/2} fall=1 targ v(gbp) val={dvdd/2} rise=1
.meas tran delay2 trig v(clkd) val={dvdd/2} fall=2 targ v(gan) val={dvdd/2} rise=1
.meas tran delay3 trig v(clkd) val={dvdd/2} fall=3 targ v(gbn) val={dvdd/2} rise=1
.meas tran delay4 trig v(clkd) val={dvdd/2} fall=4 targ v(gap) val={dvdd/2} rise=1
.meas tran driver_delay_ps param='max(max(delay1, delay2), max(delay3, delay4))*1e12'
.meas tran clock_delay   trig v(clk) val={dvdd/2} fall=1 targ v(clkd) val={dvdd/2} fall=1
.meas tran clock_skew    trig v(clkd) val={dvdd/2} fall=1 targ v(clkdb) val={dvdd/2} rise=1
.meas tran clock_delay_ps param='clock_delay*1e12'
.meas tran clock_skew_ps  param='clock_skew*1e12'
.meas tran rise1 trig v(gbp) val={0.1*dvdd} rise=1 targ v(gbp) val={0.9*dvdd} rise=1
.meas tran rise2 trig v(gan) val={0.1*dvdd} rise=1 targ v(gan) val={0.9*dvdd} rise=1
.meas tran rise3 trig v(gbn) val={0.1*dvdd} rise=1 targ v(gbn) val={0.9*dvdd} rise=1
.meas tran rise4 trig v(gap) val={0.1*dvdd} rise=1 targ v(gap) val={0.9*dvdd} rise=1
.meas tran gate_rise_ps param='max(max(rise1, rise2), max(rise3, rise4))*1e12'

* Incoming gate at 90 % rising to outgoing gate at 90 % falling, per handoff
.meas tran overlap1 trig v(gbp) val={0.9*dvdd} rise=1 targ v(gap) val={0.9*dvdd} fall=1
.meas tran overlap2 trig v(gan) val={0.9*dvdd} rise=1 targ v(gbp) val={0.9*dvdd} fall=1
.meas tran overlap3 trig v(gbn) val={0.9*dvdd} rise=1 targ v(gan) val={0.9*dvdd} fall=1
.meas tran overlap4 trig v(gap) val={0.9*dvdd} rise=1 targ v(gbn) val={0.9*dvdd} fall=1
.meas tran overlap5 trig v(gbn) val={0.9*dvdd} rise=2 targ v(gap) val={0.9*dvdd} fall=2
.meas tran overlap6 trig v(gan) val={0.9*dvdd} rise=2 targ v(gbn) val={0.9*dvdd} fall=2
.meas tran overlap7 trig v(gbp) val={0.9*dvdd} rise=2 targ v(gan) val={0.9*dvdd} fall=2
.meas tran overlap8 trig v(gap) val={0.9*dvdd} rise=2 targ v(gbp) val={0.9*dvdd} fall=2
.meas tran overlap_ps param='min(min(min(overlap1, overlap2), min(overlap3, overlap4)), min(min(overlap5, overlap6), min(overlap7, overlap8)))*1e12'

* ----------------------------------------------------------- power
* Eight periods, in which each driver makes four rising and four falling gate
* edges, one of each for every two samples.
.meas tran current_a   avg i(vdvdd_a)   from=5n to=85n
.meas tran current_b   avg i(vdvdd_b)   from=5n to=85n
.meas tran current_clk avg i(vdvdd_clk) from=5n to=85n
.meas tran driver_power_uw param='-(current_a + current_b)/2*dvdd*1e6'
.meas tran clkbuf_power_uw param='-current_clk*dvdd*1e6'

* ----------------------------------------------------------- run
* save all keeps the vector that the par() measure makes, which a run from the
* control section would not save. quit ends the session after the rusage lines,
* because ngspice in batch mode runs a deck with .meas lines a second time.
.control
save all
run
rusage all
quit
.endc

.end
