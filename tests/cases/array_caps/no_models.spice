* no device models, for netlists that hold no devices
.param vdd=0.6
