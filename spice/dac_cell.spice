* ---------------------------------------------------------------------------
* dac_cell.spice  cascoded cell with quad switch
* ---------------------------------------------------------------------------
.subckt dac_cell SRC VCAS GAP GAN GBP GBN IOUTP IOUTN VSS units=32

* cascode
Xcascode   tail  VCAS SRC  VSS sg13_lv_nmos w=2u    l=0.5u  m={units}      $ unit cascode

* ----------------------------------------------------------- switches
* At ss, 0 C, 1.08 V on the gate and 125 uA per 32 units, the tail sits at
* 0.509 V with this unit switch, against 0.494 V at 0.8/0.2. Two fingers cut
* the drain capacitance from 20 fF to 15 fF per 32 units.
Xswitch_ap IOUTP GAP  tail VSS sg13_lv_nmos w=0.75u l=0.25u ng=2 m={units}
Xswitch_an IOUTN GAN  tail VSS sg13_lv_nmos w=0.75u l=0.25u ng=2 m={units}
Xswitch_bp IOUTP GBP  tail VSS sg13_lv_nmos w=0.75u l=0.25u ng=2 m={units}
Xswitch_bn IOUTN GBN  tail VSS sg13_lv_nmos w=0.75u l=0.25u ng=2 m={units}

* wire loads
Xtail_wire tail  VSS  cparasitic c={3f + 0.1f*units}
Xgap_wire  GAP   VSS  cparasitic c=8f
Xgan_wire  GAN   VSS  cparasitic c=8f
Xgbp_wire  GBP   VSS  cparasitic c=8f
Xgbn_wire  GBN   VSS  cparasitic c=8f

.ends dac_cell
