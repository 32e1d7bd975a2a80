# trim_dc: the divider's ratios at every code took minutes a run

2026-12-22, the drawn bandgap and divider alone (`signoff sim signoff/kosdip_core.toml trim_dc`),
signoff's extraction.

- Seen: the first trim_dc settled vref for 120 us and then swept the code in a DC analysis.
  One run at fast_hot took 7 min 50 s for two samples, and a run at tt with the bandgap held off
  in the sweep still took 3 min 48 s, against 14 s for the transient. The runs also printed
  "The temperature limiting function received NaN" and started dynamic gmin stepping.
- Cause: a DC analysis solves the whole deck's operating point afresh, and with the bandgap in
  it (on or off) each point needed gmin stepping through the npn13G2 units' self-heating
  nodes. A DC sweep cannot leave the bandgap out of a deck that needs its vref.
- Change: the code counts up in the same transient after vref has settled, each bit from a
  pulse source, and both taps, the cell and vref are read at the end of each code. The first
  cut held each code 10 us: tap A still moved 9 ppm in its last 2.5 us at tt (the string
  settles with a time constant of about 2 us with its extracted capacitance), so the bench's
  check refused it. Each code now lasts 20 us, and tap A must agree to 1 ppm with its value
  5 us earlier. The largest step is 500 ns: at tt sample 1, 250 ns gave the same printed figures
  in 84 s against 68 s.
- Result: the DC sweep and the transient gave the same range_low_pct and range_high_pct (6.4401
  and 7.3325% at fast_hot sample 2) and the same hysteresis at each code to the printed digits;
  the steps agreed to 1e-5 %. A run takes about 70 s.
- Run: `signoff run signoff/kosdip_core.toml` in CI's run of commit b60a47f (trim_step 0.377 to
  0.564%, trim_range_low 6.42% and trim_range_high 7.32% at least, trim_hysteresis 62.6 to
  90.1 mV, three seeds at each corner).
