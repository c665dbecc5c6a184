* ---------------------------------------------------------------------------
* bias.spice  reference diode, master diode and cascode bias
* ---------------------------------------------------------------------------
* Every bias is a mirror of IREF, so the block has no loop of its own and
* needs no start-up circuit.

.subckt bias AVDD VSS IREF ITRIM PREF VBN VCAS

* ---------------------------------------------------------------- reference diode
* Same composite PMOS as the trim units (0.5u/4u under 2u/0.5u), m = 532, so
* the trim's 133 units of m = 5 give exactly 1.25 IREF. VSG is 0.46 V to 0.57 V
* over the corners (0.51 V at tt), which is where the IREF pin sits below AVDD.
XR1   nref   IREF   AVDD   AVDD  sg13_lv_pmos w=0.5u l=4u   m=532
XR2   IREF   IREF   nref   AVDD  sg13_lv_pmos w=2u   l=0.5u m=532

* The reference gates sit on the pin itself. PREF leaves through a short
* silicide strap (about 20 ohm), since the two ports are one net.
XWREF IREF   PREF   VSS    rsil     w=1u   l=1u

* ---------------------------------------------------------------- master diode
* 32 unit sources and the cell cascode at the cells' current density
* (3.906 uA a unit at trim code 16), so VBN is the gate voltage every cell needs.
XMU00  nm     ITRIM  VSS    VSS   sg13_lv_nmos w=1.2u l=2.5u
XMU01  nm     ITRIM  VSS    VSS   sg13_lv_nmos w=1.2u l=2.5u
XMU02  nm     ITRIM  VSS    VSS   sg13_lv_nmos w=1.2u l=2.5u
XMU03  nm     ITRIM  VSS    VSS   sg13_lv_nmos w=1.2u l=2.5u
XMU04  nm     ITRIM  VSS    VSS   sg13_lv_nmos w=1.2u l=2.5u
XMU05  nm     ITRIM  VSS    VSS   sg13_lv_nmos w=1.2u l=2.5u
XMU06  nm     ITRIM  VSS    VSS   sg13_lv_nmos w=1.2u l=2.5u
XMU07  nm     ITRIM  VSS    VSS   sg13_lv_nmos w=1.2u l=2.5u
XMU08  nm     ITRIM  VSS    VSS   sg13_lv_nmos w=1.2u l=2.5u
XMU09  nm     ITRIM  VSS    VSS   sg13_lv_nmos w=1.2u l=2.5u
XMU10  nm     ITRIM  VSS    VSS   sg13_lv_nmos w=1.2u l=2.5u
XMU11  nm     ITRIM  VSS    VSS   sg13_lv_nmos w=1.2u l=2.5u
XMU12  nm     ITRIM  VSS    VSS   sg13_lv_nmos w=1.2u l=2.5u
XMU13  nm     ITRIM  VSS    VSS   sg13_lv_nmos w=1.2u l=2.5u
XMU14  nm     ITRIM  VSS    VSS   sg13_lv_nmos w=1.2u l=2.5u
XMU15  nm     ITRIM  VSS    VSS   sg13_lv_nmos w=1.2u l=2.5u
XMU16  nm     ITRIM  VSS    VSS   sg13_lv_nmos w=1.2u l=2.5u
XMU17  nm     ITRIM  VSS    VSS   sg13_lv_nmos w=1.2u l=2.5u
XMU18  nm     ITRIM  VSS    VSS   sg13_lv_nmos w=1.2u l=2.5u
XMU19  nm     ITRIM  VSS    VSS   sg13_lv_nmos w=1.2u l=2.5u
XMU20  nm     ITRIM  VSS    VSS   sg13_lv_nmos w=1.2u l=2.5u
XMU21  nm     ITRIM  VSS    VSS   sg13_lv_nmos w=1.2u l=2.5u
XMU22  nm     ITRIM  VSS    VSS   sg13_lv_nmos w=1.2u l=2.5u
XMU23  nm     ITRIM  VSS    VSS   sg13_lv_nmos w=1.2u l=2.5u
XMU24  nm     ITRIM  VSS    VSS   sg13_lv_nmos w=1.2u l=2.5u
XMU25  nm     ITRIM  VSS    VSS   sg13_lv_nmos w=1.2u l=2.5u
XMU26  nm     ITRIM  VSS    VSS   sg13_lv_nmos w=1.2u l=2.5u
XMU27  nm     ITRIM  VSS    VSS   sg13_lv_nmos w=1.2u l=2.5u
XMU28  nm     ITRIM  VSS    VSS   sg13_lv_nmos w=1.2u l=2.5u
XMU29  nm     ITRIM  VSS    VSS   sg13_lv_nmos w=1.2u l=2.5u
XMU30  nm     ITRIM  VSS    VSS   sg13_lv_nmos w=1.2u l=2.5u
XMU31  nm     ITRIM  VSS    VSS   sg13_lv_nmos w=1.2u l=2.5u
XMC   ITRIM  VCAS   nm     VSS   sg13_lv_nmos w=2u   l=0.5u m=32

* ---------------------------------------------------------------- VBN filter
* 100 kohm of rhigh against 30 pF of array gate and 5 pF of MIM puts the pole
* near 41 kHz at tt, far below the mirror's noise band. It carries no DC.
XRF   ITRIM  VBN    VSS    rhigh    w=0.5u l=34u
XCF   VBN    VSS    cap_cmim w=58u l=58u

* ---------------------------------------------------------------- cascode bias
* 415 base PMOS devices give 78.1 uA, 20 cascode units at the cells' density,
* so VCAS sits one cell-cascode VGS above the rppd drop and the unit drains sit
* at 0.28 V to 0.31 V at tt. rppd has almost no TC and a +-10 % corner spread.
* A unit-source replica in its place tracked VDSAT, but gave 0.36 V at ss_hot
* and too little cascode VDS at the 0.42 V handoff tail.
* The handoffs pump VCAS by a fraction of a millivolt once the clock runs, and
* the branch current sets how far and how slowly: at 15.6 uA VCAS settled by
* 0.55 mV with a 120 ns time constant, which moved the full scale by 0.1 LSB.
XV1   nvf    PREF   AVDD   AVDD  sg13_lv_pmos w=0.5u l=4u   m=415
XV2   VCAS   PREF   nvf    AVDD  sg13_lv_pmos w=2u   l=0.5u m=415
XVC   VCAS   VCAS   nvx    VSS   sg13_lv_nmos w=2u   l=0.5u m=20
XVR   nvx    VSS    VSS    rppd     w=0.5u l=36u m=5

* VCAS decoupling
XCV   VCAS   VSS    cap_cmim w=36u l=36u

* ---------------------------------------------------------------- wire loads
XWVBN   VBN    VSS  cparasitic c=20f
XWVCAS  VCAS   VSS  cparasitic c=20f
XWITRIM ITRIM  VSS  cparasitic c=20f

.ends bias
