# Test cases

- `garbled_pelgrom.json` is a Pelgrom file cut after its 25th line, so it is not valid JSON. Made with `python -m badringsizer pelgrom --workers 3` and `head -n 25 build/mismatch/pelgrom.json > tests/cases/garbled_pelgrom.json`.
- `incomplete_pelgrom.json` is valid JSON whose nmos entry has no `a_beta_pct_um`, written for the test as a Pelgrom file with that key left out.
- `gmid/`: gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at tt, 27 C (L 0.13, 0.3 and 1 um, Vds 0.2 to 1 V in 0.4 V steps, Vgs in 50 mV steps), made by `python -m badringsizer tables --out tests/cases/gmid --corners tt --temps 27 --lengths 0.13 0.3 1.0 --vgs-step 0.05 --vds 0.2 1.0 0.4 --workers 2`.
- `garbled_ring_vco.json` is a design file cut off inside its first device, written for the test of `badringsizer.delay_cell.load`.
- `garbled_sizes.json` is a design file that is not valid JSON, for the test of `badringsizer.views`.
- `garbled_antenna.lyrdb` is a report of the kit's antenna deck cut off partway, for the test of `badringsizer.antenna`.
- `core_law.json` is the tuning law f = a itail^b of the extracted ring core at the 15 points, as `python -m badringsizer vi` wrote it to `build/vi/core_law.json` after the last layout.
