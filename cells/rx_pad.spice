* Receive pad
.subckt rx_pad pad core vdd vss

* Clamp the pin to both rails
* The 2 kV pair is the smallest in the kit and adds about 50 fF at the pin bias of 0.9 V
Xesdp vdd pad vss diodevdd_2kv $ smallest ESD pair of the kit, about 25 fF each
Xesdn vdd pad vss diodevss_2kv $ smallest ESD pair of the kit, about 25 fF each

* Fill the pin to 200 fF
* 144 fF of MIM makes up the pad capacitance, because the kit bondpad model is empty
Xfill pad vss cap_cmim w=9.81u l=9.81u $ 144 fF tops the pin up to 200 fF

* Join pad and core
* Silicided poly strap of 2.5 ohm stands in for the metal route, because the signoff netlister rejects the kit's Rparasitic
Xroute pad core vss rsil w=7u l=1.2u $ 2.5 ohm strap for the metal route

.ends rx_pad
