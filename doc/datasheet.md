# CENOTA datasheet

## Electrical characteristics

<!-- characteristics begin -->
<!-- characteristics end -->
