*----------------------------------------------------------------------
* match.spice  50 ohm source and external L-match
*----------------------------------------------------------------------
* C_S and L_P were chosen once at the typical corner, -10 dBm and VSTORE
* held at 1.30 V, on the rectifier alone with the top level's RF feed load.
* The L-match was first solved for the rectifier's large-signal input
* admittance with the inductor loss included (218 uS, 135 fF), then a grid
* of transient runs through this network picked the pair with the most
* current (14.9 uA). The values are frozen for every corner and power level.
* Note that the network Q is near 13. Another 45 fF at the RF pin detunes
* the match and costs about a quarter of the current (14.9 to 11.3 uA).

.subckt fanrect_match rf vss pin=-10 freq=915e6 delay=0

* source, open-circuit peak sqrt(8 * 50 ohm * P_av)
vsource  source  vss  sin(0 {sqrt(0.4 * exp(pin / 10 * ln(10)))} {freq} {delay})
xnet     source  rf    vss  fanrect_network

.ends fanrect_match

*----------------------------------------------------------------------
* source with a rising field
*----------------------------------------------------------------------
* The amplitude rises linearly over the first {rise} RF cycles, as a
* reader field comes up. A full-amplitude start on empty nodes couples
* every stage's first well to about 0.18 V below the substrate, where
* the kit's well-to-substrate junction model stalls the time step.

.subckt fanrect_match_rising rf vss pin=0 freq=915e6 rise=60
bsource  source  vss  v = {sqrt(0.4 * exp(pin / 10 * ln(10)))} * min(1, time * {freq / rise})
+                         * sin({2 * pi * freq} * time)
xnet     source  rf    vss  fanrect_network
.ends fanrect_match_rising

*----------------------------------------------------------------------
* 50 ohm source resistance and L-match
*----------------------------------------------------------------------

.subckt fanrect_network source rf vss
rsource  source  feed  50
cseries  feed    rf    0.40p
lshunt   rf      loss  55.3n
rloss    loss    vss   10.60     $ Q = 30 at 915 MHz, not scaled with freq
.ends fanrect_network
