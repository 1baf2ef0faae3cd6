# Case

Text before.

<!-- results: begin -->
old results
<!-- results: end -->

Text after.
