# Benches

Plain ngspice decks, one a bench, run by `signoff` (signoff/biasgen.toml); the shared harness and
what each bench prints are in the design notes (How the circuit works, Bench harness).

| bench | rows or target | figures by |
|---|---|---|
| function.sp | function_tt, function_all, vdd_0v6 | the deck |
| accuracy.sp | iout_lo, iout_hi | the deck |
| compliance.sp | compliance_lo, compliance_hi | measure.compliance |
| rout.sp | rout_hi, rout_lo | measure.rout |
| mismatch.sp | mismatch_lo | the deck |
| line.sp | line_lo, line_hi | the deck |
| startup.sp | startup_settle, startup_dead | the deck |
| stability.py | stability | the script, with measure.loopgain |
| iq.sp | iq_lo | the deck |
| model.py | model_lo, model_hi (and the model's yield, no row) | the script, with model/ (blocks, fit, spread) |
| array.sp | array_compliance (signoff/mirror_array.toml) | measure.array |
| core.sp | `make review-core` (design review R1, R5) | the deck |
| line_current.sp | `make review-lines` (design review R2 to R4) | the deck |
| res_tc.sp | `make res-tc` (design review R14) | the deck |
| startup_curve.sp | `make startup-curve` (no row: the datasheet's start-up curve) | startup_curve.py |
| accuracy.sp, 100 samples | `make model-spread` (the model's mismatch spread) | summarise_runs.py spread |
| noise.py | `make noise` (no row: output current noise at tt) | the script, with model/noise.py |
| gmid/ | `make gmid`: gm/ID tables, gmid/*.csv | make_tables.py |
