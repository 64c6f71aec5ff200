* the include lines of the kit's cornerHBT.lib, parameters cut
.LIB hbt_typ
.param vbic_is = 1.0
.include sg13g2_hbt_mod.lib
.ENDL hbt_typ
.LIB hbt_typ_mismatch
.include sg13g2_hbt_mod_mismatch.lib
.ENDL hbt_typ_mismatch
.LIB hbt_bcs
.param vbic_is = 1.26
.include sg13g2_hbt_mod.lib
.ENDL hbt_bcs
.LIB hbt_wcs
.param vbic_is = 0.74
.include sg13g2_hbt_mod.lib
.ENDL hbt_wcs
