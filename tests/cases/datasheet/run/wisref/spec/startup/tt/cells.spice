* The cells of bench startup
* wisref_core, extracted by the project
