* Trim pins at trim_code, which the deck runner sets from the corner's production code

* TRIM PINS
* A set bit follows the supply node, as a static pin tied high would.
etrim0 trim0drv 0 vdd 0 {trim_code - 2*floor(trim_code/2)}
etrim1 trim1drv 0 vdd 0 {floor(trim_code/2) - 2*floor(trim_code/4)}
etrim2 trim2drv 0 vdd 0 {floor(trim_code/4) - 2*floor(trim_code/8)}
etrim3 trim3drv 0 vdd 0 {floor(trim_code/8)}
rtrim0 trim0drv trim0 1k
rtrim1 trim1drv trim1 1k
rtrim2 trim2drv trim2 1k
rtrim3 trim3drv trim3 1k
