* ==========================================================================================
* tests/cases/stat/cornerTEST.lib: a corner file of the kit's form, one device
* ==========================================================================================
* The included files need not exist, as only their names are copied.

.LIB test_typ
  .param test_rsh   = 100
  .param test_area  = 1.0
.include test_mod.lib
.ENDL test_typ

.LIB test_typ_mismatch
  .param test_rsh   = 100
  .param test_area  = 1.0
.include test_mismatch.lib
.include test_mod_mismatch.lib
.ENDL test_typ_mismatch

.LIB test_typ_stat
  .param test_rsh_norm  = 100
  .param test_area_norm = 1.0
.include test_stat.lib
.include test_mod.lib
.ENDL test_typ_stat
