# kv_ls: 3 um pull-downs overpower 0.3/0.5 pull-ups 2:1 at sf_cold

## Failure
A trial sizing of the shifter, in an exploratory deck with the bench's
loads, with 2 um hv pull-downs against 0.4/0.45 um hv PMOS cross-coupled
pull-ups switched in 0.6-0.9 ns at tt, ff_hot and fs_hot but took 3.9 ns
(each edge) at sf_cold, and 1.8 ns at ss_cold, against the 1.5 ns limit; at
sf_cold it drew 360 fC a transition against 150 fC.

## Cause
At sf_cold the pull-down's gate sees only VDDL = 1.08 V on a slow hv NMOS at
-40 C (about 38 uA/um), while the pull-up it must overpower is a fast hv
PMOS with VDDH = 3.6 V on its gate (about 260 uA/um at minimum length). The
2 um NMOS and the 0.4/0.45 PMOS were nearly matched, so the node hung near
the flip point while both conducted.

## Fix
Pull-downs 3 um, pull-ups 0.3/0.5 um: at sf_cold the pull-down sinks about
130 uA against about 70 uA from the pull-up, a 2:1 margin. The pull-up stays
wide enough to lift OUT (10 fF) through VDDH/2 within 1 ns at ss_cold. Worst
delay over the five corners is now 1.02 ns (ss_cold) and the worst charge
118 fC a transition (sf_cold), from tb_ls.

## Open
Nothing.
