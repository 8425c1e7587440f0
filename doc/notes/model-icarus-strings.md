# Model: strings in Icarus

## Failure
The first parameter reader of `model/shelgain.sv` did not run in Icarus 13. `inside` against a list of names gave "sorry: not supported yet", an associative array of seen names gave no `exists` method, a queue of strings in an automatic task crashed vvp with a segmentation fault, and a `case` on a string compared it as a bit vector, so vvp stopped on operand width errors.

## Fix
The reader is a static task that splits each line with `$sscanf` into at most three words, finds a name's position through a function that returns the name of each position, and marks it in a bit array. Only `==` compares strings. The model test runs every refusal of the reader in vvp, so a later Icarus that changes these paths shows in `make test`.
