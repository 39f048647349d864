offset_search_check: a behavioural channel with a known trip point, for benches/offset_search.inc
* DOUT is high when the cell current (vicell, 1 V = 1 uA) exceeds the trip
*   trip(code) = 5 - offs - (code - 15.5) x 0.25 uA
* where code is the calibrated one (param code, on the TRIM pins), or
* TRIM_IN while TRIM_LD is high. So the search must report
*   offset_trimmed_ua = |trip(code) - 5|, offset_untrimmed_ua = |offs|.
* tests/test_offset_search.py sets offs and code and checks the answers.

.param vddl=1.2
.param tfirst=330n
.param code=17
.param offs=0.3
.csparam p_vddl={vddl}
.csparam p_tfirst={tfirst}

vicell icell 0 dc 5
* a supply with a known current at t = 0: 50 uA
vdh vddh 0 3.3
rdh vddh 0 66k
vld tld 0 dc 0
vt4 tin4 0 dc 0
vt3 tin3 0 dc 0
vt2 tin2 0 dc 0
vt1 tin1 0 dc 0
vt0 tin0 0 dc 0
vc4 trim4 0 {floor(code / 16) * vddl}
vc3 trim3 0 {(floor(code / 8) - 2 * floor(code / 16)) * vddl}
vc2 trim2 0 {(floor(code / 4) - 2 * floor(code / 8)) * vddl}
vc1 trim1 0 {(floor(code / 2) - 2 * floor(code / 4)) * vddl}
vc0 trim0 0 {(code - 2 * floor(code / 2)) * vddl}
bcode used 0 v = v(tld) > 0.6 ? (16 * (v(tin4) > 0.6) + 8 * (v(tin3) > 0.6) + 4 * (v(tin2) > 0.6) + 2 * (v(tin1) > 0.6) + (v(tin0) > 0.6)) : code
bdout dout 0 v = v(icell) > (5 - offs - (v(used) - 15.5) * 0.25) ? vddl : 0
rload dout 0 1meg
* nodes named as a search's variables might be (the channel has a node lo):
* the search must not read them
vlo lo 0 0
vhi hi 0 3
vmid mid 0 2

.include ../../benches/offset_search.inc
.end
