# kv_bias: design failures

## Start-up injector that never switched off
- **What failed.** In the first draft a sense NMOS (gate on GN, source on a pnp emitter) pulled down the
  injector's gate node once the core ran. At the operating point the core sat at about three times its
  current: VREF06 = 1.8 V at 27 C and 2.8 V at -40 C.
- **Cause.** The sense device's source sat on a VEB, so it could pull the node no lower than about 0.85 V.
  The injector (gate on that node, source on VSS) stayed on and held PG low.
- **Fix.** The injector XNsu now runs from PG into node A. Its gate SG is one pnp VEB plus one wide-NMOS VGS.
  Once VA comes near VEB1 the injector's VGS falls below threshold, so it switches itself off and needs no
  inverter.

## Start-up pull-up too strong
- **What failed.** With the always-on pull-up XPw at W/L = 0.5u/40u, SG sat at 1.73 V. The injector still
  carried 2 uA at the operating point, and VREF06 was 1.79 V.
- **Cause.** XPw's gate is on VSS and it runs in strong inversion, so it drew 1.1 uA. That raised the wide
  diode's VGS, and SG with it.
- **Fix.** XPw is now 0.5u/100u (0.45 uA), XNd 10u/1u and XNsu 1u/5u. XQs is four units, which puts SG
  about VT*ln4 lower. The injector now leaks 2-5 nA at the operating point, worth about 1 mV on VREF06.

## VREF06 mismatch
- **What failed.** Over 10 fixed-seed mismatch samples at tt (tb_bias, `--samples 10`), VREF06 had
  sigma = 13.7 mV with the forcing pair XN1/XN2 at 2u/4u. The budget is +-20 mV.
- **Cause.** The pair's VGS offset reaches VREF06 multiplied by R4/R1 = 4.2. The ratio of the P4 mirror to
  P2 adds 0.6 V times its error.
- **Fix.** XN1/XN2 are now 8u/8u: sigma = 6.7 mV.
  - Larger PMOS units (3u/12u, 4u/16u) brought sigma to 5.4 and 5.2 mV. They also raised PG's gate
    capacitance 2.25x and 4x, and the 1 us start-up slowed to 7-14 us, so the units stay at 2u/8u.
  - Still open: 3 sigma plus the corner spread (0.595-0.605 V) exceeds +-20 mV. The clamp's trim absorbs it,
    or bigger units need a stronger start-up.

## VREF06 mismatch after the change to npn13G2
- **What failed.** With the pnp replaced by npn13G2 units (doc/notes/kv_bias_pnp_model.md), tb_bias at tt
  over 30 fixed-seed samples (`--samples 30`, schematic, 2026-12-20) gives VREF06 0.582-0.622 V, sigma
  10 mV, against the plan's +-20 mV.
- **Cause.** The kit draws one IS mismatch per npn instance; the dVBE error reaches VREF06 times R4/R1
  (4.3). With Q1 four units and Q2 thirty-two, the bipolars alone give about 6 mV, as much as the MOS pair
  and mirrors.
- **Open.** More units (16 against 128 would halve the bipolar share) or a larger ratio N (a smaller R4/R1)
  are the next steps. A VREF06 error moves V(BL) one for one, inside the clamp's +-60 mV; the clamp rows
  are judged at the corners without mismatch, the offset bench's samples carry it.
