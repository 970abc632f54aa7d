# Description that is a list
- digit
- supply
- timing
