# title

<!-- results table: start -->
old
<!-- results table: end -->

after
