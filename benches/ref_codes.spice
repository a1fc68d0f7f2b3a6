* ------------------------------------------------------------------
* ref_codes.spice  Trained reference code of each corner
* ------------------------------------------------------------------
* Written by scripts/ref_codes.tcl (make tables) from the logic's
* training on the model's lane tables in tests/cases/tables, byte 0.
* Do not edit.
.csparam ref_corners    = 4

* typ
.csparam ref_supply_1   = 1.20
.csparam ref_temp_1     = 25
.csparam ref_code_1     = 16

* slow_hot
.csparam ref_supply_2   = 1.14
.csparam ref_temp_2     = 125
.csparam ref_code_2     = 16

* slow_cold
.csparam ref_supply_3   = 1.14
.csparam ref_temp_3     = -40
.csparam ref_code_3     = 13

* fast_cold
.csparam ref_supply_4   = 1.26
.csparam ref_temp_4     = -40
.csparam ref_code_4     = 17
