* Small model library for the kit reader tests: one device, three bins, one corner
.lib tt
.param MC_MM_SWITCH=0
.param corner_factor=1
.include parameters.spice
.include models.spice
.endl tt

.lib ff
.include missing_corner_file.spice
.endl ff
