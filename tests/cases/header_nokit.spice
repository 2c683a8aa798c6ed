* nokit_1p20_27
.lib /opt/nokit/models/nokit.lib typical
.option seed=1 method=gear reltol=1e-4
.temp 27
.param vdd=1.2
