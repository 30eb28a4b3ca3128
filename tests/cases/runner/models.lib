* stand-in model library for the load template
.lib tt
.param corner_factor=1
.endl tt
