* elements with no subcircuit around them
R1 A n1 10
