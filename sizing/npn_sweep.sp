npn13G2 sweep against collector current density, hbt_typ at 27 C and 85 C
.lib cornerHBT.lib hbt_typ
.control
set corner = typ
set temps = ( 27 85 )
.endc
.include npn_bench.inc
.end
