* tt temp=27.0
* written by hand for tests/test_model_records.py
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.option seed=1 
.temp 27.0
.param vdd=1.2
.param vdd_min=1.08
.param vdd_max=1.32
