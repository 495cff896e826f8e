* cells/bias.spice - bias generator for the ota and its boosters (about 90 uA from vdd at tt)
*
* Everything mirrors from iref (10 uA into an NMOS diode): no self-biased loop, so there is no
* zero-current state and no start-up circuit is needed; the references follow the supply ramp.
* Each mirror gate is a scaled replica of the device it biases (same L, same current density):
*   vbn  : iref diode 2u/1u, 10 uA        -> tail 32u/1u (x16, 160 uA)
*   vbp  : PMOS diode 10u/1u at 9.5 uA    -> PMOS sources 200u/1u (x20, 190 uA)
*   vbcn : PMOS diode 4u/1u at 4 uA       -> booster_n PMOS sources (1 uA per um)
*   vbcp : booster_p's set point, vdd - (knee of the PMOS sources + 40 mV), gate-only: a replica
*          source (5u/1u on vbp) whose drain is held by a cascode; the cascode's gate one low-density
*          diode Vgs below vdd, so the replica's Vds is that Vgs less the cascode's
*   vcmc : NMOS diode 4u/1u at 6.6 uA     -> sinks 64u/1u in 4 um fingers (x16, 106 uA, what the
*          PMOS side leaves at the sinks' lower Vds): the CMFB's DC level; in reset the OTAs'
*          outputs sit on vcmo and any error of this replica flows into vcmo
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
XMN2  vbcn iref vss vss sg13_lv_nmos w=0.8u l=1u ng=1
XMP2  vbcn vbcn vdd vdd sg13_lv_pmos w=4u   l=1u ng=1
XMP3  vbcp vbp  vdd vdd sg13_lv_pmos w=5u   l=1u ng=1   ; pmos source density, 4.75 ua
XMP3c vss  vbcpc vbcp vdd sg13_lv_pmos w=5u  l=1u ng=1
XMP3d vbcpc vbcpc vdd vdd sg13_lv_pmos w=1.52u l=4u ng=1 ; width sets vdd - vbcp
XMN3  vbcpc iref vss vss sg13_lv_nmos w=0.5u l=1u ng=1   ; 2.5 ua
XMP4  vcmc vbp  vdd vdd sg13_lv_pmos w=6.95u l=1u ng=1
XMN4  vcmc vcmc vss vss sg13_lv_nmos w=4u   l=1u ng=1
XMP5  vcmi vbp  vdd vdd sg13_lv_pmos w=10u  l=1u ng=1
XR1   vcmi xi   vss rhigh w=0.5u l=16u
XMN5  xi   xi   vss vss sg13_lv_nmos w=5.7u l=0.5u ng=1
XR2   vdd  vcmo vss rhigh w=1u l=9u
XR3   vcmo vss  vss rhigh w=1u l=9u
* decoupling (cap_cmim about 1.5 fF/um2)
XC1   iref vss cap_cmim w=20u l=20u
XC1b  vbn  vss cap_cmim w=20u l=20u
XC2   vbp  vdd cap_cmim w=20u l=20u
XC3   vbcn vdd cap_cmim w=20u l=20u
XC4   vbcp vdd cap_cmim w=20u l=20u
XC5   vcmc vss cap_cmim w=20u l=20u
XC6   vcmi vss cap_cmim w=80u l=80u
XC7   vcmo vss cap_cmim w=80u l=80u
.ends bias
