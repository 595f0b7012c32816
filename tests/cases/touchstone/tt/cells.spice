* The cells of bench sparams
* lna_core, extracted by Magic
