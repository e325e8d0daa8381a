# Test project

The text before the table stays.

## Results

<!-- results table: begin (written by tools/results_tables.py) -->

| figure | typical |
|---|---|
| an old row | 1 |


The text after the table stays.
