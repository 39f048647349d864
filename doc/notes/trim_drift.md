# The trim drifted with temperature and VDDH

## Failure
The offset bench at tt with typical devices (no mismatch, extracted core)
calibrated to code 16 at -40 C (3.0 V, 1.08 V, and again at 3.3 V, 1.2 V)
and to code 18 at 85 C (3.6 V, 1.32 V, and again at 3.3 V, 1.2 V). A part
calibrated cold and read hot trips near 5.5 uA, an offset of half a
microamp from drift alone.

## Cause
Runs at a loaded code (16, through TRIM_LD) with the trip searched at each
condition separate the two variables. The trip moved with temperature
(5.016, 5.203 and 5.453 uA at -40, 27 and 85 C, 3.3 V) and hardly with
VDDH (5.203 and 5.234 uA at 3.0 and 3.6 V, 27 C).

Waveforms of a read at 5 uA show where it comes from. The addressed bit
line arrives from DLH, which idled at DL's idle level (the bleed alone,
616 mV at -40 C and 623 mV at 85 C), and must fall to the read level of a
5 uA cell (598-600 mV). It was still falling over the sense window by
6.2 mV at -40 C and 10.0 mV at 85 C. The 0.55 pF line therefore gave the
cell 0.60 and 0.93 uA that Mcc never carried to SAIN, while the reference
column sat at its read level on DLREF and moved by 0.6 mV. The step grows
with n UT ln((bleed + 5 uA) / bleed) and the follower settles more slowly
when hot (gm / I falls), so the cell side lost 0.33 uA more at 85 C than at
-40 C. DL's own step from its idle level added about 0.1 uA.

## Fix
Two changes, both in kv_clamp's and kv_ref's netlists and layouts.

The hold follower idles at the trip level. XMbleed_dlh sinks 7 uA instead
of 3 uA, so the half-size Mch runs at 14/11 of Mcc's current density at the
trip (bleed + 5 uA), and XMHD is scaled to 7 uA so that Mch's drain still
sits where Mcc's does. An arriving line is then where a 5 uA cell holds it,
less about the charge that DL brings from its own idle level, so a read near
the trip no longer settles inside the window. The current ratio scales with
n UT as the step does, so it holds over temperature. Trials with an added
ideal sink on DLH (2.5, 3.0, 3.5 and 4.0 uA on top of 3 uA; 27 C, 3.3 V)
moved the drift at code 16 from -40 C to 85 C from +0.44 uA to +0.125,
+0.125, +0.06 and 0.0 uA; 7 uA is the nearest whole number of the sink
array's 1 uA units.

That left VDDH: at code 16 the trip rose 0.22 uA a volt (4.809, 4.879 and
4.941 uA at 3.0, 3.3 and 3.6 V, 27 C), and VDDL moved nothing (4.879 uA at
1.08 and 1.32 V). The equaliser was a transmission gate. Its NMOS half
(gate at VDDH, channel at about 2.1 V) is near its threshold at 3.0 V and
conducts at 3.6 V, so its share of the release charge rose with VDDH, and
only SAIN keeps what it is given (SAREF's share goes into the diode).
Schematic trials at 27 C, trip at code 16 at 3.0 and 3.6 V: the gate as it
was (NMOS 1.5 um, PMOS 3 um) 5.004 and 5.121 uA, NMOS 3 um 5.121 and
5.379 uA, PMOS 1.5 um 4.746 and 4.879 uA, the PMOS alone at 3 um 4.879 and
4.879 uA, the PMOS alone at 4.5 um 4.988 and 4.809 uA. The equaliser is now
the 3 um PMOS alone; the NMOS half never carried much of the equalising
(at 3.0 V it was nearly off), and kv_ref lost its EQ pin.

The plan's own proposal was tried first and rejected: the reference column
moved onto DLREF with each read and WLREF pulsed as WLCAL is. The two sides
then settled alike (0.57 and 0.86 uA of the lines' charge on the reference
side against 0.65 and 0.94 on the cell side, at -40 and 85 C), but the
reference current reached SAIN through the mirror, whose diode node moved
by 58 mV at each read and lagged. The trip at code 16 fell to 3.55, 3.39
and 3.30 uA at -40, 27 and 85 C: 1.6 uA of the trim's range spent, and
-0.25 uA of drift left.

## Open
The offset over the 30 mismatch samples at a fixed condition (offset bench,
tt) moved with these changes and the timer's: the worst trimmed offset is
0.234 uA (sample 4) against 0.109 uA before, and two more samples lie above
half a step (0.203 and 0.141 uA). In sample 4 the search keeps code 15,
where the array's columns trip at 5.23 uA and code 16 would trip near
4.98 uA, so the calibration column and the array's columns differ there by
about 0.1 uA (the plan budgets 0.15 uA for calibration against read). The
cause of the larger difference in that sample was not looked for.

The drift bench (benches/drift/) measures the row trim_drift. What is
left at a loaded code is temperature, about +0.1 uA from -40 to 85 C on the
extracted core; the trim's own residual (up to half a step) adds to it at
the far end of the range.

With kv_dac's 20 verify-margin units on the sense nodes (10 on each side in
a read), the drift bench's figure rose from 0.141 uA (CI run at 14b42b9) to
0.203 uA (CI runs at 07947b2 and bf83dfe, tt, extracted core): inside the
row's 0.3 uA, above its goal of 0.15 uA (pending: trim_drift_goal). The
cause of the 0.06 uA (four steps of the search) was not looked for.
