* top-plate common-mode level
.include ../ip/vcm.spice

vss vss 0 0
vrefp vrefp 0 {vref}
xdut vrefp vcmt vss vcm

.control
op
let vcmt_error_mv = 1000*abs(v(vcmt) - 0.8*v(vrefp))
let vref_current_ua = -1e6*i(vrefp)
print vcmt_error_mv vref_current_ua
.endc
