bias block testbench
* ---------------------------------------------------------------------------
* bias.sp  bias and trim_dac operating points over trim codes
* ---------------------------------------------------------------------------

.param trim_code = 16
.param bit0 = {trim_code - 2*floor(trim_code/2)}
.param bit1 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param bit2 = {floor(trim_code/4) - 2*floor(trim_code/8)}
.param bit3 = {floor(trim_code/8) - 2*floor(trim_code/16)}
.param bit4 = {floor(trim_code/16) - 2*floor(trim_code/32)}

* ---------------------------------------------------------------- supplies
* bias and trim_dac get their own AVDD sources, so the trim supply current is
* exactly the master current
VAVDDB  avdd_bias  0  {vdd}
VAVDDT  avdd_trim  0  {vdd}

* ---------------------------------------------------------------- reference sink
IREF   iref  0  100u
RSINK  iref  0  1meg
CSINK  iref  0  2p

* ---------------------------------------------------------------- trim bits
VT0  trim0_src  0  {vdd*bit0}
VT1  trim1_src  0  {vdd*bit1}
VT2  trim2_src  0  {vdd*bit2}
VT3  trim3_src  0  {vdd*bit3}
VT4  trim4_src  0  {vdd*bit4}
RT0  trim0_src  trim0  1k
RT1  trim1_src  trim1  1k
RT2  trim2_src  trim2  1k
RT3  trim3_src  trim3  1k
RT4  trim4_src  trim4  1k

* ---------------------------------------------------------------- blocks
XBIAS  avdd_bias  0  iref  itrim  pref  vbn  vcas  bias
XTRIM  avdd_trim  0  pref  trim0  trim1  trim2  trim3  trim4  itrim_out  trim_dac

* The master current is read in ITRIM itself, since the trim supply also
* carries the current of the bits that are dumped.
VITRIM itrim_out  itrim  0

* ---------------------------------------------------------------- VBN load
* gates of the array's 1,160 unit sources and dummies
XCVBN  vbn  0  cparasitic c=30p

* ---------------------------------------------------------------- replica unary cell
* cascode drain at 1.1 V
XRU00  udrain  vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XRU01  udrain  vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XRU02  udrain  vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XRU03  udrain  vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XRU04  udrain  vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XRU05  udrain  vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XRU06  udrain  vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XRU07  udrain  vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XRU08  udrain  vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XRU09  udrain  vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XRU10  udrain  vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XRU11  udrain  vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XRU12  udrain  vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XRU13  udrain  vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XRU14  udrain  vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XRU15  udrain  vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XRU16  udrain  vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XRU17  udrain  vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XRU18  udrain  vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XRU19  udrain  vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XRU20  udrain  vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XRU21  udrain  vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XRU22  udrain  vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XRU23  udrain  vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XRU24  udrain  vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XRU25  udrain  vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XRU26  udrain  vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XRU27  udrain  vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XRU28  udrain  vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XRU29  udrain  vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XRU30  udrain  vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XRU31  udrain  vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XRC    cdrain  vcas  udrain  0  sg13_lv_nmos w=2u l=0.5u m=32
VLOAD  cdrain  0  1.1

* ---------------------------------------------------------------- replica at tail level
* cascode drain at 0.5 V, the lowest steady tail of a conducting switch
XTU00  utail   vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XTU01  utail   vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XTU02  utail   vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XTU03  utail   vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XTU04  utail   vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XTU05  utail   vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XTU06  utail   vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XTU07  utail   vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XTU08  utail   vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XTU09  utail   vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XTU10  utail   vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XTU11  utail   vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XTU12  utail   vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XTU13  utail   vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XTU14  utail   vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XTU15  utail   vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XTU16  utail   vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XTU17  utail   vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XTU18  utail   vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XTU19  utail   vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XTU20  utail   vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XTU21  utail   vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XTU22  utail   vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XTU23  utail   vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XTU24  utail   vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XTU25  utail   vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XTU26  utail   vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XTU27  utail   vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XTU28  utail   vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XTU29  utail   vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XTU30  utail   vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XTU31  utail   vbn  0  0  sg13_lv_nmos w=1.2u l=2.5u
XTC    ctail   vcas  utail   0  sg13_lv_nmos w=2u l=0.5u m=32
VTAIL  ctail   0  0.5

* ---------------------------------------------------------------- start point
.nodeset v(iref)=0.69 v(pref)=0.69 v(itrim)=0.45 v(vbn)=0.45 v(vcas)=0.69
.nodeset v(udrain)=0.3 v(utail)=0.3 v(xbias.nm)=0.3 v(xbias.nvx)=0.29

.control
set num_threads=1
option reltol=1e-6

* ---------------------------------------------------------------- trim sweep
* vectors made before the first analysis live in the const plot and survive it
let master = vector(32)
let step = vector(31)
let code = 0
while code < 32
  alterparam trim_code = $&code
  reset
  op
  let master[code] = i(vitrim)
  let code = code + 1
end

let k = 0
while k < 31
  let step[k] = 100 * (master[k+1] - master[k]) / master[16]
  let k = k + 1
end

* ---------------------------------------------------------------- nominal code
alterparam trim_code = 16
reset
op

let master_error_pct  = 100 * (master[16] / 125u - 1)
let trim_step_min_pct = vecmin(step)
let trim_step_max_pct = vecmax(step)
let trim_span_pct     = 100 * (master[31] - master[0]) / master[16]
let unit_drain_v      = v(udrain)
let unit_drain_tail_v = v(utail)
let vbn_v             = v(vbn)
let vcas_v            = v(vcas)
let iref_pin_v        = v(iref)
let iref_ua           = 1e6 * (100u + v(iref) / 1meg)
let bias_power_mw     = 1e3 * (v(avdd_bias) * -i(vavddb) + v(avdd_trim) * -i(vavddt))

echo "master_error_pct = $&master_error_pct"
echo "trim_step_min_pct = $&trim_step_min_pct"
echo "trim_step_max_pct = $&trim_step_max_pct"
echo "trim_span_pct = $&trim_span_pct"
echo "unit_drain_v = $&unit_drain_v"
echo "unit_drain_tail_v = $&unit_drain_tail_v"
echo "vbn_v = $&vbn_v"
echo "vcas_v = $&vcas_v"
echo "iref_pin_v = $&iref_pin_v"
echo "iref_ua = $&iref_ua"
echo "bias_power_mw = $&bias_power_mw"
rusage all
.endc

.end
