# Bias trim

The bias reference current is set by a res_high_po resistor whose segments are shorted by four binary trim bits (TRIM[3:0], code 0 to 15). The resistor follows R(code) = R8 (1 + 0.04 (8 - code)), and the threshold-referenced current goes roughly as 1/R, so

    I(code) ≈ k / (1 + 0.04 (8 - code))

where k is the part's current at code 8. The design value is 10 uA at code 8 and 27 C. Codes 0 to 15 give 0.76 to 1.39 times the code-8 current, which trims a part whose code-8 current lies between about 0.72 and 1.32 times the design value.

The tester reads the current that ITEST sources into a pin held at 0.9 V. ITEST is a 1:1 copy of the reference current.

## Procedure

Because 1/I is linear in the code, two readings fix the line and the code that gives the design value.

1. Read ITEST at codes 4 and 12.
2. Fit 1/I against code through the two readings and solve for the code where 1/I equals 1/(10 uA).
3. Round that code to the nearest integer and clamp it to 0 to 15.
4. Read the rounded code and its neighbours, and keep the one whose current is closest to 10 uA (a tie goes to the lower code).
5. Report the code and its error, 100 (I - 10 uA) / 10 uA in percent.
6. Fail the part when that error lies outside ±6%.

Step 4 matters. With k = 0.9 the solved code is 10.5, which rounds to 11 (+2.3%), while code 10 is at -2.2%. A part needs four or five readings in all, since one probe can fall among the neighbours.

The procedure stops with an error, and gives no code, when a reading is missing, zero, negative or not finite, when the two probes are at the same code, or when the current does not rise from code 4 to code 12. The last case means a broken part or swapped trim pins, and a solved code would be meaningless.

A part outside the trim range is clamped to code 0 or 15, and it fails when that code still leaves more than 6%. With I(code) as above, this happens for k above 1.399 (too high even at code 0) or below 0.677 (too low even at code 15). The procedure then raises monsd2.trim.UntrimmableError, whose message names the code, its error and the end of the range, and which carries the result for the tester log. A part just inside the limit passes with its error as it is.

The procedure is monsd2.trim.trim, which takes the tester as a function measure(code) returning amperes. monsd2.trim.trim_record runs the same procedure on a tester record that already holds the readings, and

    python3 -m monsd2.trim RECORD

prints the code, the current and the error of a record. It exits with 1, and prints the reason on stderr, for a record that fails in any of the ways above.

## Tester record

A record is a line-oriented ASCII file. Everything after `#` on a line is a comment, and blank lines are ignored. The first line that remains is the header, the second is the unit, and each further line is one reading.

| Line | Form | Example |
|---|---|---|
| Header | format name and version | `monsd2-itest 1` |
| Unit | `unit` and one of A, mA, uA, nA | `unit uA` |
| Reading | code (integer 0 to 15) and current (decimal number, exponent allowed) | `12 10.11905` |

Readings may come in any order. A code may be read again with exactly the same value, and a repeat with a different value is an error. An example:

    # synthetic part, k = 0.85
    monsd2-itest 1
    unit uA
    4 7.32759
    12 10.11905
    11 9.65909
    13 10.625

The reader rejects the whole record, naming the file and line, for any of these:

- a missing or unreadable file, or one that is not ASCII
- a wrong format name or an unsupported version
- a missing or unknown unit
- a line that is not exactly a code and a current
- a code that is not an integer or lies outside 0 to 15
- a current that is not a plain decimal number, or is zero, negative or infinite
- a code read twice with different values
- a record with no readings

A record that is well formed but lacks a reading that the procedure needs fails when the procedure asks for it. No default is ever put in place of a reading.

## Testbench

The trim bench (testbench/trim_bench.py, bench `trim` in signoff/monsd2.toml) plays the tester on the bias cell at each corner, extracted from its layout where signoff has it. For each code that the procedure asks for, it writes one ngspice deck into the run folder and runs it in batch:

- The supply ramps from zero to the corner's supply in 10 us, so the reference has to start by itself.
- Each TRIM pin is tied to VDD or ground through 1 kOhm.
- VCMI is 1.0 V through 10 Ohm, and ITEST is held at 0.9 V through 10 Ohm by the tester source, which ramps with the supply.
- Both OTAs hang on the bias lines, as at the top level, with their inputs on VCMI.

ITEST is averaged over 30 to 35 us and over 35 to 40 us. A reading is accepted only when the later average is above 1 uA and the two agree within 0.1%, so a reference that did not start or is still moving fails the run. The bench also reads code 8, writes all readings as a tester record (trim.rec in the run folder), runs the procedure again on that record and checks that it gives the same code. It then prints:

| Figure | Meaning | Row |
|---|---|---|
| error_pct | error of the trimmed current from 10 uA, % | bias_trim, ±6% |
| untrimmed_pct | error at code 8 from 10 uA, % | bias_untrimmed, reported |
| code | chosen trim code, which must equal the corner's entry in testbench/corners.py, or the bench fails | none |

Any ngspice error, a transient that stops early, a missing data file, an unsettled or absent current, or a failed procedure makes the bench exit with 1 and print no figures.

The rows are held at 27 C. The bench gave these figures on the schematic, one `signoff sim` run per corner:

| Corner | untrimmed_pct | code | error_pct |
|---|---|---|---|
| tt | -0.03 | 8 | -0.03 |
| slow_res_low | +22.2 | 3 | +0.44 |
| fast_res_high | -15.8 | 12 | +1.17 |
| slow_cold | -10.6 | 11 | +2.15 |
| fast_hot | +14.8 | 5 | +1.65 |

To run one corner while working:

    signoff sim signoff/monsd2.toml trim --corner tt

The unit tests (tests/test_trim.py, `make -f mk/trim.mk test`) cover the solver with I = k / (1 + 0.04 (8 - code)) for k = 0.85, 1.0 and 1.215 (codes 12, 8 and 3) with the probes in both orders, a sweep of k across the trim range against the best code found by reading every code, parts beyond each end of the range (k = 1.45, 1.6, 0.64 and 0.5) and just inside the limit (±5.9%) with the probes in both orders, and good, garbled, incomplete and untrimmable records in tests/cases/.
