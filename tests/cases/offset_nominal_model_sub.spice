* offset_nominal_model_sub: the file that tests/cases/offset_nominal_model.spice includes
.param case_tox = 4.1e-9
