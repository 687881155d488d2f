* The cells of bench vout
* wisref_core, extracted by the project
