* ------------------------------------------------------------------------------
* lirreg_tt.mod  --  model card of lirreg_va at tt
* ------------------------------------------------------------------------------
* First values, typed in by hand before the model bench fits them.

.model lirreg_tt lirreg_va
