cs_array_drain: drain-net capacitance of every unary cell of the current-source array
* ---------------------------------------------------------------------------
* cs_array_drain.sp  drain-net capacitance of the current-source array
* ---------------------------------------------------------------------------
.param vdd=1.2

* ----------------------------------------------------------- bias
* One bare unit as a diode at the unit current sets VBN.
Vavdd  avdd 0 {vdd}
Iunit  avdd vdiode 3.91u
Xdiode vdiode vdiode 0 0 sg13_lv_nmos w=1.2u l=2.5u
Evbn   vbn 0 vdiode 0 1

* ----------------------------------------------------------- array
* Every drain is held at 0.30 V by a source of its own, which carries the AC probe in turn.
Xarray vbn 0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 u16 u17 u18 u19 u20 u21 u22 u23 u24 u25 u26 u27 u28 u29 u30 u31 l0 l1 l2 l3 l4 dummy cs_array
Vu1    u1    0 dc 0.3 ac 0
Vu2    u2    0 dc 0.3 ac 0
Vu3    u3    0 dc 0.3 ac 0
Vu4    u4    0 dc 0.3 ac 0
Vu5    u5    0 dc 0.3 ac 0
Vu6    u6    0 dc 0.3 ac 0
Vu7    u7    0 dc 0.3 ac 0
Vu8    u8    0 dc 0.3 ac 0
Vu9    u9    0 dc 0.3 ac 0
Vu10   u10   0 dc 0.3 ac 0
Vu11   u11   0 dc 0.3 ac 0
Vu12   u12   0 dc 0.3 ac 0
Vu13   u13   0 dc 0.3 ac 0
Vu14   u14   0 dc 0.3 ac 0
Vu15   u15   0 dc 0.3 ac 0
Vu16   u16   0 dc 0.3 ac 0
Vu17   u17   0 dc 0.3 ac 0
Vu18   u18   0 dc 0.3 ac 0
Vu19   u19   0 dc 0.3 ac 0
Vu20   u20   0 dc 0.3 ac 0
Vu21   u21   0 dc 0.3 ac 0
Vu22   u22   0 dc 0.3 ac 0
Vu23   u23   0 dc 0.3 ac 0
Vu24   u24   0 dc 0.3 ac 0
Vu25   u25   0 dc 0.3 ac 0
Vu26   u26   0 dc 0.3 ac 0
Vu27   u27   0 dc 0.3 ac 0
Vu28   u28   0 dc 0.3 ac 0
Vu29   u29   0 dc 0.3 ac 0
Vu30   u30   0 dc 0.3 ac 0
Vu31   u31   0 dc 0.3 ac 0
Vl0    l0    0 dc 0.3 ac 0
Vl1    l1    0 dc 0.3 ac 0
Vl2    l2    0 dc 0.3 ac 0
Vl3    l3    0 dc 0.3 ac 0
Vl4    l4    0 dc 0.3 ac 0
Vdummy dummy 0 0

* ----------------------------------------------------------- 32 bare units
Xbare1  bare vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xbare2  bare vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xbare3  bare vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xbare4  bare vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xbare5  bare vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xbare6  bare vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xbare7  bare vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xbare8  bare vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xbare9  bare vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xbare10 bare vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xbare11 bare vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xbare12 bare vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xbare13 bare vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xbare14 bare vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xbare15 bare vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xbare16 bare vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xbare17 bare vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xbare18 bare vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xbare19 bare vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xbare20 bare vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xbare21 bare vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xbare22 bare vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xbare23 bare vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xbare24 bare vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xbare25 bare vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xbare26 bare vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xbare27 bare vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xbare28 bare vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xbare29 bare vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xbare30 bare vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xbare31 bare vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Xbare32 bare vbn 0 0 sg13_lv_nmos w=1.2u l=2.5u
Vbare  bare 0 dc 0.3 ac 0

* ----------------------------------------------------------- measurement
* C = -Im(I)/(2 pi f) at 1 MHz with 1 V AC on one net and every other net held.
.control
set num_threads=1

* results live in the constant plot, which destroy leaves alone
let bare = 0
let largest = 0
let smallest = 1e9

* 32 bare units
alter vbare ac = 1
ac lin 1 1meg 1meg
let const.bare = -imag(i(vbare))/(2*pi*1meg)*1e15
alter vbare ac = 0
destroy

* unary cells
foreach net u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 u16 u17 u18 u19 u20 u21 u22 u23 u24 u25 u26 u27 u28 u29 u30 u31
  alter v$net ac = 1
  ac lin 1 1meg 1meg
  let cap = -imag(i(v$net))/(2*pi*1meg)*1e15
  if cap > const.largest
    let const.largest = cap
  end
  if cap < const.smallest
    let const.smallest = cap
  end
  alter v$net ac = 0
  destroy
end

let unary_drain_ff = const.largest
let bare_units_ff = const.bare
let drain_excess_ff = const.largest - const.bare
let drain_excess_least_ff = const.smallest - const.bare
print unary_drain_ff
print bare_units_ff
print drain_excess_ff
print drain_excess_least_ff
.endc

.end
