# kv_bias: a start-up that switches itself off, and VREF06 matched by N = 30

The bias block starts from zero through an injector and a kick that switch
themselves off, and takes its emitter ratio N = 30 from Nx so that each
bipolar instance's mismatch draw weighs less. Seven failures led there, in
the order they were met.

## The start-up injector runs from PG into node A

### Failure
In the first draft a sense NMOS (gate on GN, source on a pnp emitter) pulled
down the injector's gate node once the core ran. At the operating point the
core sat at about three times its current: VREF06 = 1.8 V at 27 C and 2.8 V
at -40 C.

### Cause
The sense device's source sat on a VEB, so it could pull the node no lower
than about 0.85 V. The injector (gate on that node, source on VSS) stayed on
and held PG low.

### Fix
The injector XNsu now runs from PG into node A. Its gate SG is one pnp VEB
plus one wide-NMOS VGS. Once VA comes near VEB1 the injector's VGS falls
below threshold, so it switches itself off and needs no inverter.

### Open
Nothing; the start-up was changed again below.

## A weak pull-up keeps SG low

### Failure
With the always-on pull-up XPw at W/L = 0.5u/40u, SG sat at 1.73 V. The
injector still carried 2 uA at the operating point, and VREF06 was 1.79 V.

### Cause
XPw's gate is on VSS and it runs in strong inversion, so it drew 1.1 uA.
That raised the wide diode's VGS, and SG with it.

### Fix
XPw is now 0.5u/100u (0.45 uA), XNd 10u/1u and XNsu 1u/5u. XQs is four
units, which puts SG about VT*ln4 lower. The injector now leaks 2-5 nA at
the operating point, worth about 1 mV on VREF06.

### Open
Nothing; XQs and XNd were changed again below.

## The forcing pair's area sets VREF06's mismatch

### Failure
Over 10 fixed-seed mismatch samples at tt (tb_bias, `--samples 10`), VREF06
had sigma = 13.7 mV with the forcing pair XN1/XN2 at 2u/4u. The budget is
+-20 mV.

### Cause
The pair's VGS offset reaches VREF06 multiplied by R4/R1 = 4.2. The ratio of
the P4 mirror to P2 adds 0.6 V times its error.

### Fix
XN1/XN2 are now 8u/8u: sigma = 6.7 mV.
- Larger PMOS units (3u/12u, 4u/16u) brought sigma to 5.4 and 5.2 mV. They
  also raised PG's gate capacitance 2.25x and 4x, and the 1 us start-up
  slowed to 7-14 us, so the units stay at 2u/8u.

### Open
3 sigma plus the corner spread (0.595-0.605 V) exceeds +-20 mV. The clamp's
trim absorbs it, or bigger units need a stronger start-up. Taken up below.

## Each npn13G2 instance carries its own mismatch draw

### Failure
With the pnp replaced by npn13G2 units (doc/notes/kv_bias_pnp_model.md),
tb_bias at tt over 30 fixed-seed samples (`--samples 30`, schematic,
2026-12-20) gives VREF06 0.582-0.622 V, sigma 10 mV, against the plan's +-20
mV.

### Cause
The kit draws one IS mismatch per npn instance; the dVBE error reaches
VREF06 times R4/R1 (4.3). With Q1 four units and Q2 thirty-two, the bipolars
alone give about 6 mV, as much as the MOS pair and mirrors.

### Fix
None here; the next section's.

### Open
More units (16 against 128 would halve the bipolar share) or a larger ratio
N (a smaller R4/R1) are the next steps. A VREF06 error moves V(BL) one for
one, inside the clamp's +-60 mV; the clamp rows are judged at the corners
without mismatch, the offset bench's samples carry it.

## N = 30 from Nx cuts VREF06's sigma from 10 mV to 4.5 mV

### Failure
tb_bias at tt over 30 fixed-seed samples: VREF06 sigma 10 mV (0.582-0.622 V)
against the plan's sigma of 6 mV.

### Cause
The kit draws one IS mismatch per npn13G2 instance, agauss(1, 0.1) on its
area, whatever its Nx or m; an hv MOSFET's VT mismatch is 7 mV um (NMOS) or
4.5 mV um (PMOS) over the square root of W*L*m, so MOS copies made with m
match as well as separate instances. Turning mismatch off (mm_ok=0) on all
devices but one group at a time split the 10 mV into: Q1's four instances
5.9, the N1/N2 pair 5.1, the P1/P2 ratio 4.3, the N cascodes 2.4, Q2's 32
instances 2.1, the P4/P2 ratio 1.6, the resistors 1.1, the start-up 0.5.
Every dVBE-type error reaches VREF06 times R4/R1 = 4.3, because ln(8) gave
only 54 mV of dVBE.

### Fix
N = 30 from Nx: Q1 eight Nx=1 units, Q2 twenty-four Nx=10 units (32
instances, 36 before), R4/2R1 = 2.67. N1/N2 8u/8u x8, P units 2u/16u, core
branches 4 uA (P1/P2 four units), resistors 1 um wide. tb_bias at tt over
the same 30 samples (schematic, 2026-12-21): sigma 4.5 mV, 0.593-0.612 V;
split as above: Q1 3.5, Q2 1.4, P1/P2 1.6, N1/N2 1.5, P4 1.0, resistors 0.5,
start-up under 0.1. At ff_hot and fs_hot sigma is 5.2 mV (VT is larger), at
ss_cold and sf_cold 3.9 mV. Five corners without mismatch: 0.5986-0.6005 V.

The NMOS self-cascodes went: with L = 8u, N2's VDS (-0.1 to +0.9 V off N1's
over the corners) moves VREF06 1 mV or less, and VREF06 moves 2.4 mV over
VDDH 3.0-3.6 V at tt without them against 3.1 mV with them.

Evaluated devices: 33 npn13G2 and 21 MOSFETs (37 and 21 before), 539
equations (576); tb_bias at tt takes 12,469 Newton iterations (13,573) over
the same 4,215 time points.

### Open
Q1's eight draws are now most of it. More Q1 instances cut it as 1/sqrt(n)
(twelve against 24 Q2 gave 3.4 mV for the bipolars against 3.9), at the cost
of device evaluations.

## A kick from PG into GN starts the larger core in time

### Failure
With the larger mirror and pair (2u/16u PMOS units, N1/N2 at 320 um2) and
the old start-up, tb_bias settled in 4.1-8.4 us after a 1 us ramp (fs_hot
slowest), against 2.2-4.4 us before. An injector four times wider gained 1.3
us at fs_hot and left 34 nA at sf_cold.

### Cause
PG and GN carry several pF of gate; the injector XNsu feeds node A, which Q1
and R3a hold near 0.25 V, so it cannot carry much more than VBE/R3, and P1
charges GN with a copy of that current only. From there the loop regenerates
slowly until the bipolars conduct.

### Fix
A kick XNk from PG into GN, its gate on SGK = SG + VSG(XPd): it pulls PG
down and GN up together, with several uA, until GN nears its operating
value; there it sits 0.2-0.4 V under its threshold (under 60 pA). With an
NMOS diode in place of XPd the kick sat only 0.1-0.3 V under its threshold
(0.2-2.4 nA from PG into GN, VREF06 0.594 V at ss_cold). The core runs at 4
uA a branch, which speeds PG and GN. tb_bias: 2.2-3.9 us after a 1 us ramp,
settled within the ramp for 100 us, five corners; 3.7-4.1 us at fs_hot over
30 samples.

### Open
Nothing.

## SG sits 92 mV under VBE1 so that the injector's residual leaves VREF06 alone

### Failure
With N = 30 and the old start-up, XNsu still carried 2.6-13.5 nA at the
operating point; VREF06 came out 0.597-0.603 V over the corners, 0.6032 at
sf_cold where the residual was largest.

### Cause
The residual leaves PG and enters A, so P2, and through it P1, carry it once
more: A's branch gets twice the residual more than B's, about 0.6 mV of
VREF06 a nA at 2 uA a branch. With XNsu's source on B the branches stay
equal (corners within 2 mV), but the injector then works against the loop
and start-up took 12-15 us.

### Fix
SG lower: XQs 64 units (6 nA each, 92 mV under VBE1) and XNd at L = 2u.
Residual 0.35-3.0 nA; with it the corners are 0.5986-0.6005 V.

### Open
Nothing.
