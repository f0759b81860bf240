* TRIM STRAPS
* TRIM0 to TRIM3 strapped to the rail or ground for .param code, which the including deck sets.
.param bit0={code - 2 * floor(code / 2)}
.param bit1={floor(code / 2) - 2 * floor(code / 4)}
.param bit2={floor(code / 4) - 2 * floor(code / 8)}
.param bit3={floor(code / 8)}
rtrim0h trim0 vrail {1 + 1e12 * (1 - bit0)}
rtrim0l trim0 0 {1 + 1e12 * bit0}
rtrim1h trim1 vrail {1 + 1e12 * (1 - bit1)}
rtrim1l trim1 0 {1 + 1e12 * bit1}
rtrim2h trim2 vrail {1 + 1e12 * (1 - bit2)}
rtrim2l trim2 0 {1 + 1e12 * bit2}
rtrim3h trim3 vrail {1 + 1e12 * (1 - bit3)}
rtrim3l trim3 0 {1 + 1e12 * bit3}
