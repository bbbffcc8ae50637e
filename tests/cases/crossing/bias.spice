* bias for the crossing script tests
.param vref=0.1 vcm=0.8
