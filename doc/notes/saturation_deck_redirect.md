# The saturation deck compares with gt, not >

## Failure
The first run of benches/saturation.sp at tt printed `trim_sat = 1.2` and
an empty `trim_code`, and ngspice reported "ambiguous output redirect". The
sign-off tool voided the run on that error.

## Cause
In a .control block, ngspice takes `>` as output redirection. The line
`let trim_sat = sat_low > half` became `let trim_sat = sat_low` written to
a file named `half`, so the flag held TRIM_SAT's voltage. The code's line had
five redirects and failed.

## Fix
The deck compares with `gt`, as offset_search.inc already does. The rerun
printed `trim_sat = 1` and `trim_code = 31`.

## Open
Nothing.
