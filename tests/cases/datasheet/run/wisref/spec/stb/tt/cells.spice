* The cells of bench stb
* wisref_core, extracted by the project
