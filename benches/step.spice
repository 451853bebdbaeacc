* Maximum time step of the macro benches and of the drawn ring's bench, chosen by the step
* checks (design notes, Time step and solver settings). Each deck hands it to .control
* through .csparam.
.param tmax=1.75e-11
