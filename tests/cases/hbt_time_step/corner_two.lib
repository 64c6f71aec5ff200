* corner.lib without the wcs section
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
