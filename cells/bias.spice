* Bias mirrors
.subckt bias ibias i_ctle1 i_ctle2 i_ring i_prop vdd vss

* Take the reference current
* 4 um long devices hold the copies within a few percent across the output compliance range
XMref ibias ibias vss vss sg13_lv_nmos w=16u l=4u ng=4

* Sink the ring and phase detector references
* Their PMOS diodes hold these outputs near vdd-0.6 V, close to the reference's own drain voltage
XMring i_ring ibias vss vss sg13_lv_nmos w=16u l=4u ng=4
XMprop i_prop ibias vss vss sg13_lv_nmos w=16u l=4u ng=4

* Turn the reference around to the PMOS rail
XMturn pgate ibias vss vss sg13_lv_nmos w=16u l=4u ng=4
XMpdiode pgate pgate vdd vdd sg13_lv_pmos w=40u l=2u ng=8

* Source the CTLE tail references
* Low overdrive keeps 50 uA flowing into a 0.7 V diode on a 1.14 V supply
XMctle1 i_ctle1 pgate vdd vdd sg13_lv_pmos w=40u l=2u ng=8
XMctle2 i_ctle2 pgate vdd vdd sg13_lv_pmos w=40u l=2u ng=8

.ends bias
