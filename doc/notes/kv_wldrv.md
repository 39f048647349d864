# kv_wldrv: a series rppd, not the MOS drive, sets the WL edge

## Failure
With the shifter followed by plain hv inverters (no resistor), in an
exploratory deck with the same line, sized so that the edge at the WL pin
was about 2 ns at tt (output PMOS 5 um, NMOS 1.5 um), the 10-90 % rise time
ran from 1.3 ns (sf_cold) to 2.8 ns (fs_hot), 2.2x; no single size put all
five corners inside the 1-2 ns window, which allows 2x.

## Cause
The edge at the near end of an 8 kOhm, 512 fF line is set by the driver's
on-resistance, and steeply (roughly as its 1.5th power). The hv PMOS's
on-current changes 2x between fs_hot (VDDH 3.0 V, slow PMOS, 85 C) and
sf_cold (3.6 V, fast PMOS, -40 C).

## Fix
Make the output inverter strong (16 um PMOS as 4 x 4 um, 4 um NMOS: 250-460
ohm on over the corners) and put 550 ohm of rppd in series (2.1 squares, 4
um wide). The resistor moves only +-10 % over the corners and 170 ppm/K, so
the edge now spans 1.2-1.75 ns at the five corners, and 1.03-1.95 ns even at
ff/3.6 V/-40 C and ss/3.0 V/85 C (tb_wldrv).

## Open
The line's own RC (8 kOhm x 512 fF) gives its far end a 10-90 % edge of at
least 3.8 ns even from an ideal step; tb_wldrv reports it (far_rise_ns,
about 4.5 ns) beside the edge at the WL pin, which is the one held to 1-2
ns.
