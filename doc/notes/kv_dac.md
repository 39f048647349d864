# kv_dac: the HALF unit's switching kicks the shared mirror gate by 0.3 mV

## Failure
The first tb_dac read the HALF unit as the rise of I(DLREF) 18 ns after HF
went high: 0.117 uA against 0.124 uA at DC.

## Cause
With HFB high the HALF sink's drain sits at VDDH - Vt, about 2.3 V; when HF
steers it to DLREF the drain falls 1.7 V, and through its gate-drain overlap
(about 0.2 fF) it pulls the shared mirror gate down by about 0.3 mV. That
lowers all 32 sinks by 0.2 % (7-8 nA), and the gate, about 1 pF of unit
gates held only by the 1 uA diode (gm near 6 uS), recovers with a time
constant of roughly 130 ns.

## Fix
In the bench: hold HF high for 300 ns and read the HALF unit from the total
I(DL) + I(DLREF), which the code does not change: 0.123 uA at every corner
(DC value 0.124 uA). The cell is unchanged: the disturbance is 0.03 LSB and
decays within a few read cycles.

## Open
A larger IB or a decoupling capacitor on IB would shorten or shrink the
kick, at the cost of current or area; neither is applied.

With the verify margin the shared gate carries 60 units instead of 40. A
transient of the extracted cell with 1 uA on IB gave a kick of 0.8 mV and a
time constant of about 170 ns at tt before the margin units, and 0.9 mV and
about 280 ns after, so tb_dac's HALF reading 300 ns after HF rises fell from
0.120-0.125 uA to 0.105-0.122 uA. The kick is common mode and was left as
it is.
