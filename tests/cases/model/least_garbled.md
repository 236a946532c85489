| corner | 2 GHz |
|---|---|
| tt | 25 (20 miscounts) | 30 |
