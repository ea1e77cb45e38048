# ngspice runs, their figures and the hand estimates they are compared with
