* The cells of bench chop
* wisref_core, extracted by the project
