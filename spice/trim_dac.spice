* ---------------------------------------------------------------------------
* trim_dac.spice  5-bit ratio trim of the master current
* ---------------------------------------------------------------------------
* One trim unit is five composite PMOS devices, 0.940 uA at IREF = 100 uA. The
* reference diode in bias is the same device with m = 532 (106.4 units), so
* 133 units make 1.25 IREF with no odd-sized device anywhere.
*
* Each composite is a 0.5u/4u mirror device under a 2u/0.5u device on the same
* gate (self-cascode). The upper device has 32 times the aspect ratio, keeps the
* lower one at about 0.1 V VSD and shields it from the ITRIM swing, so the
* mirror needs no separate cascode bias line.
*
* Switched units always conduct, and a PMOS pair steers each bit's current to
* ITRIM or dumps it to VSS. A unit turned off at its gate would leave its
* self-cascode midpoint floating, and the operating point then settles that
* node on leakage alone, which moved ITRIM by 0.04 % from one solve to the
* next. The dump holds the bit node near ITRIM, so the unit sees the same VSD
* either way and the switch drop stays out of the ratio.

.subckt trim_dac AVDD VSS PREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ITRIM

* ---------------------------------------------------------------- fixed units
* 117 units, one kit device each side with m = 585
XPF1  nf    PREF  AVDD  AVDD  sg13_lv_pmos w=0.5u l=4u  m=585
XPF2  ITRIM PREF  nf    AVDD  sg13_lv_pmos w=2u   l=0.5u m=585

* ---------------------------------------------------------------- bit 0 (1 unit)
XP0A1  n0a  PREF  AVDD  AVDD  sg13_lv_pmos w=0.5u l=4u  m=5
XP0A2  D0    PREF n0a   AVDD  sg13_lv_pmos w=2u   l=0.5u m=5

* ---------------------------------------------------------------- bit 1 (2 units)
XP1A1  n1a  PREF  AVDD  AVDD  sg13_lv_pmos w=0.5u l=4u  m=5
XP1A2  D1    PREF n1a   AVDD  sg13_lv_pmos w=2u   l=0.5u m=5
XP1B1  n1b  PREF  AVDD  AVDD  sg13_lv_pmos w=0.5u l=4u  m=5
XP1B2  D1    PREF n1b   AVDD  sg13_lv_pmos w=2u   l=0.5u m=5

* ---------------------------------------------------------------- bit 2 (4 units)
XP2A1  n2a  PREF  AVDD  AVDD  sg13_lv_pmos w=0.5u l=4u  m=5
XP2A2  D2    PREF n2a   AVDD  sg13_lv_pmos w=2u   l=0.5u m=5
XP2B1  n2b  PREF  AVDD  AVDD  sg13_lv_pmos w=0.5u l=4u  m=5
XP2B2  D2    PREF n2b   AVDD  sg13_lv_pmos w=2u   l=0.5u m=5
XP2C1  n2c  PREF  AVDD  AVDD  sg13_lv_pmos w=0.5u l=4u  m=5
XP2C2  D2    PREF n2c   AVDD  sg13_lv_pmos w=2u   l=0.5u m=5
XP2D1  n2d  PREF  AVDD  AVDD  sg13_lv_pmos w=0.5u l=4u  m=5
XP2D2  D2    PREF n2d   AVDD  sg13_lv_pmos w=2u   l=0.5u m=5

* ---------------------------------------------------------------- bit 3 (8 units)
XP3A1  n3a  PREF  AVDD  AVDD  sg13_lv_pmos w=0.5u l=4u  m=5
XP3A2  D3    PREF n3a   AVDD  sg13_lv_pmos w=2u   l=0.5u m=5
XP3B1  n3b  PREF  AVDD  AVDD  sg13_lv_pmos w=0.5u l=4u  m=5
XP3B2  D3    PREF n3b   AVDD  sg13_lv_pmos w=2u   l=0.5u m=5
XP3C1  n3c  PREF  AVDD  AVDD  sg13_lv_pmos w=0.5u l=4u  m=5
XP3C2  D3    PREF n3c   AVDD  sg13_lv_pmos w=2u   l=0.5u m=5
XP3D1  n3d  PREF  AVDD  AVDD  sg13_lv_pmos w=0.5u l=4u  m=5
XP3D2  D3    PREF n3d   AVDD  sg13_lv_pmos w=2u   l=0.5u m=5
XP3E1  n3e  PREF  AVDD  AVDD  sg13_lv_pmos w=0.5u l=4u  m=5
XP3E2  D3    PREF n3e   AVDD  sg13_lv_pmos w=2u   l=0.5u m=5
XP3F1  n3f  PREF  AVDD  AVDD  sg13_lv_pmos w=0.5u l=4u  m=5
XP3F2  D3    PREF n3f   AVDD  sg13_lv_pmos w=2u   l=0.5u m=5
XP3G1  n3g  PREF  AVDD  AVDD  sg13_lv_pmos w=0.5u l=4u  m=5
XP3G2  D3    PREF n3g   AVDD  sg13_lv_pmos w=2u   l=0.5u m=5
XP3H1  n3h  PREF  AVDD  AVDD  sg13_lv_pmos w=0.5u l=4u  m=5
XP3H2  D3    PREF n3h   AVDD  sg13_lv_pmos w=2u   l=0.5u m=5

* ---------------------------------------------------------------- bit 4 (16 units)
* Own instances, so the per-instance width draw averages over 16 units and the
* 15-to-16 carry stays monotonic at 3 sigma.
XP4A1  n4a  PREF  AVDD  AVDD  sg13_lv_pmos w=0.5u l=4u  m=5
XP4A2  D4    PREF n4a   AVDD  sg13_lv_pmos w=2u   l=0.5u m=5
XP4B1  n4b  PREF  AVDD  AVDD  sg13_lv_pmos w=0.5u l=4u  m=5
XP4B2  D4    PREF n4b   AVDD  sg13_lv_pmos w=2u   l=0.5u m=5
XP4C1  n4c  PREF  AVDD  AVDD  sg13_lv_pmos w=0.5u l=4u  m=5
XP4C2  D4    PREF n4c   AVDD  sg13_lv_pmos w=2u   l=0.5u m=5
XP4D1  n4d  PREF  AVDD  AVDD  sg13_lv_pmos w=0.5u l=4u  m=5
XP4D2  D4    PREF n4d   AVDD  sg13_lv_pmos w=2u   l=0.5u m=5
XP4E1  n4e  PREF  AVDD  AVDD  sg13_lv_pmos w=0.5u l=4u  m=5
XP4E2  D4    PREF n4e   AVDD  sg13_lv_pmos w=2u   l=0.5u m=5
XP4F1  n4f  PREF  AVDD  AVDD  sg13_lv_pmos w=0.5u l=4u  m=5
XP4F2  D4    PREF n4f   AVDD  sg13_lv_pmos w=2u   l=0.5u m=5
XP4G1  n4g  PREF  AVDD  AVDD  sg13_lv_pmos w=0.5u l=4u  m=5
XP4G2  D4    PREF n4g   AVDD  sg13_lv_pmos w=2u   l=0.5u m=5
XP4H1  n4h  PREF  AVDD  AVDD  sg13_lv_pmos w=0.5u l=4u  m=5
XP4H2  D4    PREF n4h   AVDD  sg13_lv_pmos w=2u   l=0.5u m=5
XP4I1  n4i  PREF  AVDD  AVDD  sg13_lv_pmos w=0.5u l=4u  m=5
XP4I2  D4    PREF n4i   AVDD  sg13_lv_pmos w=2u   l=0.5u m=5
XP4J1  n4j  PREF  AVDD  AVDD  sg13_lv_pmos w=0.5u l=4u  m=5
XP4J2  D4    PREF n4j   AVDD  sg13_lv_pmos w=2u   l=0.5u m=5
XP4K1  n4k  PREF  AVDD  AVDD  sg13_lv_pmos w=0.5u l=4u  m=5
XP4K2  D4    PREF n4k   AVDD  sg13_lv_pmos w=2u   l=0.5u m=5
XP4L1  n4l  PREF  AVDD  AVDD  sg13_lv_pmos w=0.5u l=4u  m=5
XP4L2  D4    PREF n4l   AVDD  sg13_lv_pmos w=2u   l=0.5u m=5
XP4M1  n4m  PREF  AVDD  AVDD  sg13_lv_pmos w=0.5u l=4u  m=5
XP4M2  D4    PREF n4m   AVDD  sg13_lv_pmos w=2u   l=0.5u m=5
XP4N1  n4n  PREF  AVDD  AVDD  sg13_lv_pmos w=0.5u l=4u  m=5
XP4N2  D4    PREF n4n   AVDD  sg13_lv_pmos w=2u   l=0.5u m=5
XP4O1  n4o  PREF  AVDD  AVDD  sg13_lv_pmos w=0.5u l=4u  m=5
XP4O2  D4    PREF n4o   AVDD  sg13_lv_pmos w=2u   l=0.5u m=5
XP4P1  n4p  PREF  AVDD  AVDD  sg13_lv_pmos w=0.5u l=4u  m=5
XP4P2  D4    PREF n4p   AVDD  sg13_lv_pmos w=2u   l=0.5u m=5

* ---------------------------------------------------------------- steering switches
* Bit high: Di joins ITRIM. Bit low: Di is dumped to VSS, one VSG above ground.
* A bit carries at most 15 uA, so minimum-length switches drop only millivolts.
XIN0  TB0  TRIM0  AVDD  AVDD  sg13_lv_pmos w=0.5u l=0.13u
XIN0N TB0  TRIM0  VSS   VSS   sg13_lv_nmos w=0.3u l=0.13u
XS0ON  ITRIM TB0   D0   AVDD  sg13_lv_pmos w=1u   l=0.13u
XS0OFF VSS   TRIM0 D0   AVDD  sg13_lv_pmos w=1u   l=0.13u

XIN1  TB1  TRIM1  AVDD  AVDD  sg13_lv_pmos w=0.5u l=0.13u
XIN1N TB1  TRIM1  VSS   VSS   sg13_lv_nmos w=0.3u l=0.13u
XS1ON  ITRIM TB1   D1   AVDD  sg13_lv_pmos w=1u   l=0.13u
XS1OFF VSS   TRIM1 D1   AVDD  sg13_lv_pmos w=1u   l=0.13u

XIN2  TB2  TRIM2  AVDD  AVDD  sg13_lv_pmos w=0.5u l=0.13u
XIN2N TB2  TRIM2  VSS   VSS   sg13_lv_nmos w=0.3u l=0.13u
XS2ON  ITRIM TB2   D2   AVDD  sg13_lv_pmos w=1u   l=0.13u
XS2OFF VSS   TRIM2 D2   AVDD  sg13_lv_pmos w=1u   l=0.13u

XIN3  TB3  TRIM3  AVDD  AVDD  sg13_lv_pmos w=0.5u l=0.13u
XIN3N TB3  TRIM3  VSS   VSS   sg13_lv_nmos w=0.3u l=0.13u
XS3ON  ITRIM TB3   D3   AVDD  sg13_lv_pmos w=1u   l=0.13u
XS3OFF VSS   TRIM3 D3   AVDD  sg13_lv_pmos w=1u   l=0.13u

XIN4  TB4  TRIM4  AVDD  AVDD  sg13_lv_pmos w=0.5u l=0.13u
XIN4N TB4  TRIM4  VSS   VSS   sg13_lv_nmos w=0.3u l=0.13u
XS4ON  ITRIM TB4   D4   AVDD  sg13_lv_pmos w=1u   l=0.13u
XS4OFF VSS   TRIM4 D4   AVDD  sg13_lv_pmos w=1u   l=0.13u

* ---------------------------------------------------------------- wire loads
XWPREF  PREF  VSS  cparasitic c=60f
XWITRIM ITRIM VSS  cparasitic c=40f

.ends trim_dac
