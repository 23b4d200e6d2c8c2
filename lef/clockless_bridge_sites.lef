# clockless-bridge sites beside the kit's CoreSite (0.48 x 3.78 um, sg13g2_stdcell.lef).
# CoreSiteDbl: two CoreSite rows, for the double-height shifters (spec/template.toml [double]: height
# 2 x row.height = 7.56 um; VSS rails on both outer edges, VDD at 3.78 um). Named after the kit's CoreSite
# with the suffix of sky130's double-height site (unithd, unithddbl), so that the pair reads as one family.
# SYMMETRY X Y: a double-height cell has VSS at y = 0 and 7.56 and VDD in the middle, so a flip about
# the x axis keeps every rail on its net (CoreSite has only Y: its rows alternate).
# Placed with OpenROAD's initialize_floorplan -site CoreSite -additional_sites CoreSiteDbl.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE CoreSiteDbl
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.48 BY 7.56 ;
END CoreSiteDbl

END LIBRARY
