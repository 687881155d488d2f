* The guesses follow the corner's temperature, which .temp sets and the deck does not see.
.control
alterparam celsius = $temp
reset
.endc
