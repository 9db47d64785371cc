# Cases of tools/datasheet.py (tests/test_datasheet.py)

Written by hand for the tests; no figure here is a result of Dawlet.

- matched.s2p: a matched, lossless 50 ohm through from 1 to 4 GHz. With a shunt C at port 1, |S11| =
  x/sqrt(4 + x^2), x = omega C 50 ohm, so -8 dB at 2.48 GHz is C = 2 G/sqrt(1 - G^2)/(omega 50 ohm),
  G = 10^(-8/20): 1.1139 pF, the largest pad-ring capacitance the generator must find.
- nf_garbled: an NF curve (nf_db.txt) with a unit in place of a number.
- nf_not_the_row: an NF curve whose highest point (1.829 dB) is not the run's printed nf_band_db (1.729 dB).
- model_no_p1db/tt: the model bench's fit.json without p1db_in_dbm.
- summary: the locked rows as signoff would judge them at tt and ss_hot (table.md, values.csv), for the
  summary table. The tt-only rows (s21_typ, power, function_typ, nf_typ) have their tt figure as worst,
  and testmode_mismatch's worst is its second sample at tt.
