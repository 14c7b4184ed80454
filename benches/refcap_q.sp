* reference decoupling quality factor against the bond inductance
.include ../ip/refcap.spice

vss vss 0 0
vrefp vrefp_src 0 dc {vref}
* The bias source is opened for AC by the large inductor, so the AC current
* source alone sets the node.
lbias vrefp_src vrefp 1
iac 0 vrefp dc 0 ac 1
vrefn vrefn 0 0
xdut vrefp vrefn vss refcap

.control
ac lin 1 1meg 1meg
let cap = real(-1/(2*pi*1e6*imag(v(vrefp))))
let f0 = real(1/(2*pi*sqrt(1e-9*cap)))
set capacitance = "$&cap"
ac lin 1 $&f0 $&f0
let esr = real(v(vrefp))
let decap_pf = $capacitance*1e12
let refcap_q = sqrt(1e-9/$capacitance)/(0.5 + esr)
print decap_pf esr refcap_q
.endc
