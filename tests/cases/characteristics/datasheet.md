# Filter

## Electrical characteristics

<!-- characteristics begin -->
old table
<!-- characteristics end -->

Text after the table.
