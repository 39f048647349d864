* offset_search.inc: the trip-point search of the offset bench, one .control
* block included by benches/offset.sp and by the test case that checks it
* (tests/cases/offset_search_check.sp).
*
* It expects: reads strobed every 40 ns from p_tfirst with RD high; the
* cell's current set by the source vicell (1 V = 1 uA); nodes dout and
* trim4..trim0; the channel's VDDH source vdh (its current at t = 0 is
* printed as ibias_ua); the parameters p_vddl and p_tfirst (csparam). Its own
* vectors begin with os_, since a bare name that is also a node's would be
* that node's voltage.
* Each step stops the run 30 ns after its strobe (the row is off by then),
* reads DOUT at 18 ns, halves the bracket, sets the next current and resumes:
* one run, every read a read within a burst. 6 steps over M +- 1 uA at the
* calibrated code C find the trip T to +-0.016 uA, where M is vicell's own
* value in the deck: 5 uA for a read's trip (offset, drift), 2.5 and 7.5 uA
* for the verify reads' (verify bench). trip_in_bracket is 1 when both ends
* of the bracket moved, 0 when the trip lies outside it.
*   offset_trimmed_ua   = |T - 5|
*   offset_untrimmed_ua = |T + (C - 16) x 0.25 + 0.125 - 5|: the trip at
*     code 16, reached by the DAC's nominal step (each code adds 0.25 uA to
*     the cell side; tb_dac at the five corners: 0.249-0.252 uA, sigma 0.9 %,
*     so under 0.01 uA for the 4 codes that a trim spans), less the DAC's
*     half step at code 16: the offset before trim, printed, derived and
*     not searched.
* A trip outside 5 +- 1 uA leaves one end of the bracket where it began:
* the bound's offset, 1 uA, is printed for the trimmed offset, which fails
* its row, and 4 uA for the untrimmed one, which then is unknown (4 lies
* beyond the trim's reach of 3.875 uA).
.control
let os_half = p_vddl / 2
let os_per = 40n
let os_t_end = p_tfirst + 5 * os_per + 35n
let os_mid = @vicell[dc]
let os_lo = os_mid - 1
let os_hi = os_mid + 1
let os_moved_lo = 0
let os_moved_hi = 0
let os_k = 0
let os_t_stop = p_tfirst + 30n
stop when time = $&os_t_stop
* steps of at most 0.2 ns, under 0.1 ns while the latch decides (the deck
* includes benches/cells/step_guard.spice)
tran 0.5n $&os_t_end 0 0.2n
* the calibrated code, on the TRIM pins before the first search read
let os_t_code = p_tfirst - 5n
meas tran os_c4 find v(trim4) at=$&os_t_code
meas tran os_c3 find v(trim3) at=$&os_t_code
meas tran os_c2 find v(trim2) at=$&os_t_code
meas tran os_c1 find v(trim1) at=$&os_t_code
meas tran os_c0 find v(trim0) at=$&os_t_code
let os_code = 16*(os_c4 gt os_half) + 8*(os_c3 gt os_half) + 4*(os_c2 gt os_half) + 2*(os_c1 gt os_half) + (os_c0 gt os_half)
while os_k lt 6
  let os_t_read = p_tfirst + os_k * os_per + 18n
  meas tran os_dk find v(dout) at=$&os_t_read
  * DOUT high: the cell side drew more, the trip lies below this current
  if os_dk gt os_half
    let os_hi = os_mid
    let os_moved_hi = 1
  else
    let os_lo = os_mid
    let os_moved_lo = 1
  end
  let os_mid = (os_lo + os_hi) / 2
  alter vicell dc = $&os_mid
  let os_k = os_k + 1
  if os_k lt 6
    let os_t_stop = p_tfirst + os_k * os_per + 30n
    stop when time = $&os_t_stop
    resume
  end
end
let os_trip_t = os_mid
let os_trip_u = os_trip_t + (os_code - 16) * 0.25
let os_off_t = abs(os_trip_t - 5)
let os_off_u = abs(os_trip_u + 0.125 - 5)
if os_moved_lo * os_moved_hi eq 0
  echo "* the trimmed trip point lies outside 5 +- 1 uA: the bound is printed"
  let os_off_t = 1
  let os_off_u = 4
end
let os_ib = -i(vdh)[0] * 1e6
echo "ibias_ua = $&os_ib"
echo "trim_code = $&os_code"
echo "trip_trimmed_ua = $&os_trip_t"
echo "trip_untrimmed_ua = $&os_trip_u"
echo "offset_trimmed_ua = $&os_off_t"
echo "offset_untrimmed_ua = $&os_off_u"
let os_in = os_moved_lo * os_moved_hi
echo "trip_in_bracket = $&os_in"
.endc
