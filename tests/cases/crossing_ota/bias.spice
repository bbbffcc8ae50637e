* bias for the OTA crossing script tests
.param vref=0.1 vcm=0.8 ibias=2u cload=233f swing=0.29 cint=409.422f tclk=1000n
