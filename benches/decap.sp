decap capacitance and gate leakage
* ---------------------------------------------------------------------------
* decap.sp  decoupling capacitance and gate leakage of the decap cell
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies
VAVDD AVDD 0 dc {vdd} ac 0
VDVDD DVDD 0 dc {dvdd} ac 1

XDECAP AVDD DVDD 0 decap

* ---------------------------------------------------------------- probe
* One AC run with DVDD driven and one with AVDD, each at 1 MHz, where the channel's RC
* plays no part. The leakage is the operating point's supply current.
.control
op
let dvdd_leak_ua = -i(vdvdd)*1e6
let avdd_leak_ua = -i(vavdd)*1e6
print dvdd_leak_ua avdd_leak_ua
ac lin 1 1meg 1meg
let dvdd_pf = imag(-i(vdvdd))/(2*pi*1e6)*1e12
print dvdd_pf
alter vdvdd ac = 0
alter vavdd ac = 1
ac lin 1 1meg 1meg
let avdd_pf = imag(-i(vavdd))/(2*pi*1e6)*1e12
print avdd_pf
.endc
.end
