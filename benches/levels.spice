*------------------------------------------------------------------------------
* levels.spice
* Bench supply, bias current and levels
*------------------------------------------------------------------------------
* Included by every bench deck and by the channel decks of benches/harness.py,
* which reads the .param values below; keep them plain numbers.

* Values, the same at every corner
.param level_vref   = 0.90
.param level_vthp   = 0.99
.param level_vthn   = 0.81
.param level_vql    = 0.30
.param level_vsl    = 0.985
.param level_vsh    = 1.241
.param level_ohms   = 50
.param supply_ohms  = 0.5
.param bias_current = 10e-6

* Supply
Vvdd vdd_source 0 {vdd}
Rvdd vdd_source vdd {supply_ohms}

* Bias current into IBIAS, from the supply
Vbias bias_source 0 {vdd}
Ibias bias_source ibias {bias_current}
Rbias bias_source ibias 10Meg

* Levels through their source impedance
Vvref vref_source 0 {level_vref}
Rvref vref_source vref {level_ohms}
Vvthp vthp_source 0 {level_vthp}
Rvthp vthp_source vthp {level_ohms}
Vvthn vthn_source 0 {level_vthn}
Rvthn vthn_source vthn {level_ohms}
Vvql vql_source 0 {level_vql}
Rvql vql_source vql {level_ohms}
Vvsl vsl_source 0 {level_vsl}
Rvsl vsl_source vsl {level_ohms}
Vvsh vsh_source 0 {level_vsh}
Rvsh vsh_source vsh {level_ohms}
