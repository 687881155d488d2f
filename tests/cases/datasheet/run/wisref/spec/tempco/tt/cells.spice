* The cells of bench tempco
* wisref_core, extracted by the project
