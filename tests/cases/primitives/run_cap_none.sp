* a run deck's header that includes no capacitor parameters
.param corner_factor=1
.include cells.spice
