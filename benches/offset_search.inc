* offset_search.inc: the trip-point searches of the offset bench, one .control
* block included by benches/offset.sp and by the test case that checks it
* (tests/cases/offset_search_check.sp).
*
* It expects: reads strobed every 40 ns from p_tfirst with RD high; the
* cell's current set by the source vicell (1 V = 1 uA); TRIM_LD and TRIM_IN
* driven from the sources vld and vt4..vt0; nodes dout and trim4..trim0;
* the parameters p_vddl and p_tfirst (csparam). Its own vectors begin with
* os_, since a bare name that is also a node's would be that node's voltage.
* Each step stops the run 30 ns after its strobe (the row is off by then),
* reads DOUT at 18 ns, halves the bracket, sets the next current and resumes:
* one run, every read a read within a burst.
*   trimmed:   strobes 0-7 at the calibrated code; 5 +- 4 uA in 8 steps
*   untrimmed: TRIM_LD with code 16 from step 8 (loaded on the next fall),
*              strobes 9-14; 5 +- 4 uA in 6 steps
* offset_trimmed_ua = |T - 5|, offset_untrimmed_ua = |T16 + 0.125 - 5| (code
* 16 adds the DAC's half step to the cell side, taken back out). A trip
* outside 5 +- 4 uA leaves one end of the bracket where it began: the
* bound's offset, 4, is printed, which fails both rows.
.control
let os_half = p_vddl / 2
let os_per = 40n
let os_t_end = p_tfirst + 14 * os_per + 35n
let os_lo = 1
let os_hi = 9
let os_mid = 5
let os_moved_lo = 0
let os_moved_hi = 0
let os_k = 0
let os_t_stop = p_tfirst + 30n
stop when time = $&os_t_stop
tran 0.5n $&os_t_end 0 0.5n
* the calibrated code, on the TRIM pins before the first search read
let os_t_code = p_tfirst - 5n
meas tran os_c4 find v(trim4) at=$&os_t_code
meas tran os_c3 find v(trim3) at=$&os_t_code
meas tran os_c2 find v(trim2) at=$&os_t_code
meas tran os_c1 find v(trim1) at=$&os_t_code
meas tran os_c0 find v(trim0) at=$&os_t_code
let os_code = 16*(os_c4 gt os_half) + 8*(os_c3 gt os_half) + 4*(os_c2 gt os_half) + 2*(os_c1 gt os_half) + (os_c0 gt os_half)
while os_k lt 15
  let os_t_read = p_tfirst + os_k * os_per + 18n
  meas tran os_dk find v(dout) at=$&os_t_read
  * steps 0-7 trimmed, 9-14 untrimmed; DOUT high: the trip lies below
  if os_k ne 8
    if os_dk gt os_half
      let os_hi = os_mid
      let os_moved_hi = 1
    else
      let os_lo = os_mid
      let os_moved_lo = 1
    end
    let os_mid = (os_lo + os_hi) / 2
  end
  if os_k eq 7
    let os_trip_t = os_mid
    let os_in_t = os_moved_lo * os_moved_hi
    * load code 16 for the untrimmed search, and start the bracket again
    alter vld dc = $&p_vddl
    alter vt4 dc = $&p_vddl
    alter vt3 dc = 0
    alter vt2 dc = 0
    alter vt1 dc = 0
    alter vt0 dc = 0
    let os_lo = 1
    let os_hi = 9
    let os_mid = 5
    let os_moved_lo = 0
    let os_moved_hi = 0
  end
  alter vicell dc = $&os_mid
  let os_k = os_k + 1
  if os_k lt 15
    let os_t_stop = p_tfirst + os_k * os_per + 30n
    stop when time = $&os_t_stop
    resume
  end
end
let os_trip_u = os_mid
let os_in_u = os_moved_lo * os_moved_hi
let os_off_t = abs(os_trip_t - 5)
let os_off_u = abs(os_trip_u + 0.125 - 5)
if os_in_t eq 0
  echo "* the trimmed trip point lies outside 5 +- 4 uA: the bound is printed"
  let os_off_t = 4
end
if os_in_u eq 0
  echo "* the untrimmed trip point lies outside 5 +- 4 uA: the bound is printed"
  let os_off_u = 4
end
echo "trim_code = $&os_code"
echo "trip_trimmed_ua = $&os_trip_t"
echo "trip_untrimmed_ua = $&os_trip_u"
echo "offset_trimmed_ua = $&os_off_t"
echo "offset_untrimmed_ua = $&os_off_u"
.endc
