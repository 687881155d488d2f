* The cells of bench core
* wisref_core, extracted by the project
