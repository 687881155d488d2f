* The cells of bench noise
* wisref_core, extracted by the project
