* cells/bias.spice - bias generator for the ota and its boosters (about 90 uA from vdd at tt)
*
* Everything mirrors from iref (10 uA into an NMOS diode): no self-biased loop, so there is no
* zero-current state and no start-up circuit is needed; the references follow the supply ramp.
* Each mirror gate is a scaled replica of the device it biases (same L, same current density):
*   vbn  : iref diode 2u/1u, 10 uA        -> tail 40u/1u (x20, 200 uA)
*   vbp  : PMOS diode 10u/1u at 9.5 uA    -> PMOS sources 250u/1u (x25, 237 uA)
*   vbcn : booster_n set point, gate-only (see below)
*   vbcp : NMOS diode 2u/1u at 4 uA       -> booster_p NMOS sinks (2 uA per um)
*   vcmc : a sink finger 4u/1u at 6.2 uA, its drain at vbcn (see below) -> sinks 80u/1u in 4 um
*          fingers (x20, 132 uA, what the PMOS side leaves): the CMFB's DC level; in reset the
*          OTAs' outputs sit on vcmo and any error of this replica flows into vcmo
*   vcmi : input-pair replica (5.7u/0.5u at 9.5 uA, the pair's density) + 9.5 uA x rhigh 55 kOhm:
*          Vgs_in + 0.52 V, about 0.85 V; rises with the input threshold at ss_cold
*   vcmo : vdd/2 from two equal rhigh resistors (the output stack is near-symmetric about it),
*          13.5 kOhm each (44 uA at 1.2 V, within the block's 0.12 mA): in reset the OTAs'
*          outputs are tied to vcmo, and their common-mode current error (the vcmc replica's
*          accuracy: under 1 uA an output at tt) flows into it; 6.7 kOhm of source impedance
*          keeps that dip to about 20 mV, gone within 0.1 us of release (6.7 kOhm x 10 pF).
*          A 71 kOhm divider let the dip reach 0.45 V.
* Every output is decoupled on MIM; vcmo and vcmi carry about 10 pF against switched loads.
.subckt bias vdd vss iref vbn vbp vbcn vbcp vcmo vcmi vcmc
XMN0  iref iref vss vss sg13_lv_nmos w=2u   l=1u ng=1
* vbn is the iref diode's gate through a small poly resistor (no DC current; RC filter with XC1b)
XR0   iref vbn  vss rppd w=0.5u l=2u
XMN1  vbp  iref vss vss sg13_lv_nmos w=1.9u l=1u ng=1
XMP1  vbp  vbp  vdd vdd sg13_lv_pmos w=10u  l=1u ng=1
* booster_n set point and vcmc: a sink finger (4u/1u at 6.2 ua) in triode under a 70x wider
* device on the same gate; its vds (vbcn) is the sink's knee plus about 40 mv and tracks
* temperature as the knee does (measured: gds twice its saturated value), and its gate (vcmc) is
* what a sink finger needs at the drain voltage the boosters hold
XMP2  vcmc vbp  vdd vdd sg13_lv_pmos w=6.53u l=1u ng=1   ; 6.2 ua: what the pmos side leaves a sink finger at 1.08 v
XMK2  vcmc vcmc vbcn vss sg13_lv_nmos w=280u l=1u ng=28
XMK1  vbcn vcmc vss vss sg13_lv_nmos w=4u  l=1u ng=1
XMP3  vbcp vbp  vdd vdd sg13_lv_pmos w=4.2u l=1u ng=1
XMN3  vbcp vbcp vss vss sg13_lv_nmos w=2u   l=1u ng=1
XMP5  vcmi vbp  vdd vdd sg13_lv_pmos w=10u  l=1u ng=1
XR1   vcmi xi   vss rhigh w=0.5u l=16u
XMN5  xi   xi   vss vss sg13_lv_nmos w=5.7u l=0.5u ng=1
XR2   vdd  vcmo vss rhigh w=1u l=9u
XR3   vcmo vss  vss rhigh w=1u l=9u
* decoupling (cap_cmim about 1.5 fF/um2)
XC1   iref vss cap_cmim w=20u l=20u
XC1b  vbn  vss cap_cmim w=20u l=20u
XC2   vbp  vdd cap_cmim w=20u l=20u
XC3   vbcn vss cap_cmim w=20u l=20u
XC4   vbcp vss cap_cmim w=20u l=20u
XC5   vcmc vss cap_cmim w=20u l=20u
XC6   vcmi vss cap_cmim w=80u l=80u
XC7   vcmo vss cap_cmim w=80u l=80u
.ends bias
