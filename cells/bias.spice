* Bias mirrors
.subckt bias ibias i_ctle1 i_ctle2 i_ring i_prop vdd vss

* Take the reference current
* 4 um long devices hold the copies within a few percent across the output compliance range
XMref ibias ibias vss vss sg13_lv_nmos w=16u l=4u ng=4 $ long, so the copies track over the output range

* Sink the ring and phase detector references
* Their PMOS diodes hold these outputs near vdd-0.6 V, close to the reference's own drain voltage
XMring i_ring ibias vss vss sg13_lv_nmos w=16u l=4u ng=4 $ same as the reference, 50 uA
XMprop i_prop ibias vss vss sg13_lv_nmos w=16u l=4u ng=4 $ same as the reference, 50 uA

* Turn the reference around to the PMOS rail
XMturn pgate ibias vss vss sg13_lv_nmos w=16u l=4u ng=4 $ same as the reference, 50 uA into the pmos diode
XMpdiode pgate pgate vdd vdd sg13_lv_pmos w=40u l=2u ng=8 $ low overdrive for the ctle outputs' headroom

* Source the CTLE tail references
* The tail diodes sit at 0.37 to 0.40 V over the corners, well inside the compliance of these outputs
XMctle1 i_ctle1 pgate vdd vdd sg13_lv_pmos w=40u l=2u ng=8 $ same as the pmos diode, 50 uA
XMctle2 i_ctle2 pgate vdd vdd sg13_lv_pmos w=40u l=2u ng=8 $ same as the pmos diode, 50 uA

.ends bias
