# Least input amplitude (test case, made by hand)

| corner | 2 GHz | 2.5 GHz |
|---|---|---|
| tt | 25 (20 miscounts) | BELOW RANGE (divides at 10, the lowest point) |
| ss_hot | 40 (35 miscounts) | 55 (50 miscounts) |
