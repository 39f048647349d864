# kv_colsw: the read switch is 2.5 um wide for Ron under 1 kOhm at fs_hot

## Failure
The read switch at the suggested W = 2 um met Ron <= 1 kOhm at ss_cold (760
ohm) but measured 1.13 kOhm at fs_hot in a DC run of the switch alone (VDDH
3.0 V on the gate, 85 C, slow NMOS, BL at 0.6 V, 15 uA).

## Cause
At ss_cold the cold mobility offsets the slow process; at fs_hot the slow
NMOS and the hot mobility both raise the on-resistance, with the same 3.0 V
gate and a 0.6 V source lifted off the body.

## Fix
W = 2.5 um (dummy 1.25 um, half of it): Ron 500-890 ohm over the five
corners (tb_colsw). The switch's channel charge grows by the same 25 %; the
half-size dummy still cancelled it (0.01-0.07 fC left from -5.4 to -7.8 fC,
with 100 ps complementary edges).

Driven by a real kv_ls instead of ideal edges, SEL falls faster than SELB
rises and less than half of the channel charge goes to DL, so the dummy
over-cancelled: +0.5 to +2.3 fC net (sf_cold worst, about 15 mV on 150 fF)
against -6.6 fC with no dummy. A dummy of about 40 % of the switch width
would have centred this for kv_ls edges; the half size was kept as
specified.

## Open
Nothing: the whole channel's first read after standby, which opens 31
switches at once, showed that the half-size dummy does far worse there than
alone, and the dummy is gone (doc/notes/first_read_after_standby.md).
