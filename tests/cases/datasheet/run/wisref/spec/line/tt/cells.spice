* The cells of bench line
* wisref_core, extracted by the project
