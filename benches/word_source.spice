* ----------------------------------------------------------------------------
* word_source.spice  Static word pins from one parameter
* ----------------------------------------------------------------------------

* Bit j of code is floor(code/2^j) - 2 floor(code/2^(j+1)), each driven
* from level or ground through 10 kOhm.
.subckt word_source B7 B6 B5 B4 B3 B2 B1 B0 params: code=0 level=3.3
v7 s7 0 {level*(floor(code/128) - 2*floor(code/256))}
v6 s6 0 {level*(floor(code/64)  - 2*floor(code/128))}
v5 s5 0 {level*(floor(code/32)  - 2*floor(code/64))}
v4 s4 0 {level*(floor(code/16)  - 2*floor(code/32))}
v3 s3 0 {level*(floor(code/8)   - 2*floor(code/16))}
v2 s2 0 {level*(floor(code/4)   - 2*floor(code/8))}
v1 s1 0 {level*(floor(code/2)   - 2*floor(code/4))}
v0 s0 0 {level*(floor(code)     - 2*floor(code/2))}
r7 s7 B7 10k
r6 s6 B6 10k
r5 s5 B5 10k
r4 s4 B4 10k
r3 s3 B3 10k
r2 s2 B2 10k
r1 s1 B1 10k
r0 s0 B0 10k
.ends word_source

* Fine bits F1 and F0 of a 10-bit word, from code 0 to 3
.subckt fine_source F1 F0 params: code=0 level=3.3
v1 s1 0 {level*(floor(code/2) - 2*floor(code/4))}
v0 s0 0 {level*(floor(code)   - 2*floor(code/2))}
r1 s1 F1 10k
r0 s0 F0 10k
.ends fine_source
