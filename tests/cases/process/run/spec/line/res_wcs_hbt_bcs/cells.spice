* The cells of bench line
* wisref_core, extracted by the project
* wisref_core
.subckt wisref_core VBG VA VSS
.ends wisref_core
* wisref_amp
