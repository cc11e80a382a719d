*----------------------------------------------------------------------
* match.spice  50 ohm source and external L-match
*----------------------------------------------------------------------
* C_S and L_P were chosen once, on the extracted core with the storage-
* node limiter in place, at the typical corner, -10 dBm and VSTORE held
* at 1.30 V. A grid of harvest runs (C_S 0.36 to 0.41 pF, L_P 48 to
* 53 nH, the inductor's loss scaled for Q = 30) found a narrow ridge, and
* a finer grid across it peaked at 0.39 pF and 51 nH with 13.68 uA. The
* values are frozen for every corner and power level. Note that the
* network Q is near 13, so 10 fF more at RF moves the optimum by about
* 1 nH.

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
* source with a field drop
*----------------------------------------------------------------------
* The amplitude rises over one edge from t = 0, falls to {plow} at
* {tdrop}, stays there for {tlow} and returns to {pin}, every edge
* linear and {edge} long. Each brace term is put in parentheses, because
* ngspice pastes a B-source's brace expressions in as text.

.subckt fanrect_match_step rf vss pin=0 plow=-20 freq=915e6 tdrop=300n tlow=2u edge=10n
.param ahigh = {sqrt(0.4 * exp(pin / 10 * ln(10)))}
.param alow  = {sqrt(0.4 * exp(plow / 10 * ln(10)))}
.param tback = {tdrop + edge + tlow}
.param adrop = {ahigh - alow}
bsource  source  vss  v = (({ahigh}) * min(1, time / ({edge}))
+                         - ({adrop}) * (min(1, max(0, (time - ({tdrop})) / ({edge})))
+                                      - min(1, max(0, (time - ({tback})) / ({edge})))))
+                         * sin(({2 * pi * freq}) * time)
xnet     source  rf    vss  fanrect_network
.ends fanrect_match_step

*----------------------------------------------------------------------
* 50 ohm source resistance and L-match
*----------------------------------------------------------------------

.subckt fanrect_network source rf vss
rsource  source  feed  50
cseries  feed    rf    0.39p
lshunt   rf      loss  51n
rloss    loss    vss   9.773     $ Q = 30 at 915 MHz, not scaled with freq
.ends fanrect_network
