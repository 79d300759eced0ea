* a run deck's header in signoff's form, for checks::mim_params
.param corner_factor=1
.include tests/cases/primitives/parameters_cap_case.spice
.include cells.spice
