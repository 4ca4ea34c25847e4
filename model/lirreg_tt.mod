* ------------------------------------------------------------------------------
* lirreg_tt.mod  --  model card of lirreg_va at tt
* ------------------------------------------------------------------------------
* Copied from the lirreg_model.mod that scripts/model_bench.tcl wrote in
* signoff sim signoff/lirreg.toml model --corner tt on the work tree of 57c8d41,
* 2026-12-26 01:03 UTC. make model-card writes it again; do not edit.

* lirreg_va parameters at tt, written by scripts/model_bench.tcl
.model lirreg_tt lirreg_va
+ divider_ratio    = 0.51126159
+ divider_step     = -0.0014929838
+ divider_res      = 532656
+ pass_vth         = 0.57998989
+ pass_beta        = 0.13113228
+ pass_slope       = 1.3452561
+ pass_lambda      = 0.038422242
+ sense_ratio      = 981.32125
+ gate_cap         = 9.5935208e-12
+ clamp_floor      = 2.344236
+ clamp_conductance = 2.9256838e-05
+ clamp_slope      = 0.033624404
+ fold_shift       = 0.023911293
+ fold_vout        = 0.68345751
+ most_light       = 3.4870064e-06
+ most_full        = 3.2249056e-05
+ share_tau        = 3.9240686e-05
+ share_min        = -1.5786472
+ share_max        = 3.0119435
+ offset0          = -0.00062198394
+ offset1          = 0.00019863771
+ offset2          = 5.3833598e-05
+ offset3          = 1.8916143e-05
+ slow0            = 0.00018538372
+ slow1            = 1.7506818e-05
+ fit_vin          = 3.3
+ gain0            = 5.1105046
+ gain1            = -0.035694464
+ gain2            = -0.025556752
+ pole0            = 12.734066
+ pole1            = 0.3663496
+ pole2            = 0.061472925
+ drive_ref        = 2.6611111
+ follower0        = 15.034446
+ follower1        = 0.16532762
+ follower2        = 0.004185571
+ quiescent        = 7.5311026e-05
+ quiescent_share  = 15.479671
