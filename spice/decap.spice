* ---------------------------------------------------------------------------
* decap.spice  thin-oxide MOS decoupling of DVDD and AVDD
* ---------------------------------------------------------------------------

.subckt decap AVDD DVDD VSS

* ---------------------------------------------------------------- DVDD
* Inverted NMOS at 12.8 fF/um2 (AC bench at 1.2 V, tt), 180 pF in 14,080 um2 of gate.
* The falling clock edge takes 4.54 pC from DVDD in under 100 ps, which droops 25 mV on
* 180 pF. A 2 nH, 1 ohm board loop rings with it at 265 MHz, between the second and third
* clock harmonics and 12 % from the third, with a Q of 3.3.
* L stays at 2u because the channel's series resistance grows as L squared for a given area
* (0.07 ohm in all and a 12 ps time constant: 569 ohm of triode resistance for one device at
* 1.2 V and 10 mV, over 12 for a channel fed from both ends, over 704).
* The kit's quasi-static model does not show that resistance, so no simulation here checks it.
* One instance with m keeps the whole circuit's device count and simulation time where they were.
* 180 pF at tt, 189 pF at ff_cold, 171 pF at ss_hot. Gate leakage 6.3 uA at tt, 32 uA at
* ff_cold and 1.3 uA at ss_hot (benches/decap.sp).
XCD VSS DVDD VSS VSS sg13_lv_nmos w=10u l=2u m=704

* ---------------------------------------------------------------- AVDD
* AVDD feeds only the bias and trim mirrors, about 0.23 mA with no clock content, since the
* loads return to the board, and the 41 kHz VBN filter keeps its ripple out of the array bias.
* 20 pF (1,560 um2 of gate) supplies the mirrors' fast current only. With a 2 nH loop it
* resonates at 800 MHz, clear of the DVDD ring, so it does not hold AVDD to VSS at 265 MHz.
* Gate leakage 0.7 uA at tt, 3.6 uA at ff_cold and 0.14 uA at ss_hot.
XCA VSS AVDD VSS VSS sg13_lv_nmos w=10u l=2u m=78

.ends decap
