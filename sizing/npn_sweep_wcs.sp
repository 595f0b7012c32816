npn13G2 sweep against collector current density, hbt_wcs at 85 C
.lib cornerHBT.lib hbt_wcs
.control
set corner = wcs
set temps = ( 85 )
.endc
.include npn_bench.inc
.end
