*----------------------------------------------------------------------
* fanrect_shunt.spice  storage-node shunt device
*----------------------------------------------------------------------

.subckt fanrect_shunt vstore gate vss

* xrs bounds the current at 3.0 V to under 3 mA, since the gate can
* then reach VSTORE.
xsh   vstore  gate  sr    vss   sg13_hv_nmos  w=24u  l=0.5u  ng=4  $ 0.5 mA within 20 mV of the 1 uA point at ss -20 C
xrs   sr    vss   vss   rppd  w=2u  l=4u  b=0                  $ 520 ohm degeneration

.ends fanrect_shunt
