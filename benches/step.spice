* Maximum time step of the macro benches, chosen by the step checks (design notes, Time
* step and solver settings). Each deck hands it to .control through .csparam.
.param tmax=1.5e-11
