* Core trim pins

* Hold the trim pins at the code that the deck gives
Vtrim4 trim4 0 {vddd*floor(code/16)}
Vtrim3 trim3 0 {vddd*(floor(code/8) - 2*floor(code/16))}
Vtrim2 trim2 0 {vddd*(floor(code/4) - 2*floor(code/8))}
Vtrim1 trim1 0 {vddd*(floor(code/2) - 2*floor(code/4))}
Vtrim0 trim0 0 {vddd*(code - 2*floor(code/2))}
