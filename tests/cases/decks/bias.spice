* Cint and TCLK are cut to 40 fF and 200 ns to keep each trial short. The half period
* still holds 25 time constants of Rint and Cint, so the step to a new trial settles.
.param vcm=0.8 ibias=2u cload=250f swing=0.29 cint=40f tclk=200n
