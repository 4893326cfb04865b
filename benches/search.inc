* warpnotch bench code search

.include benches/search_cap.inc
.include benches/search_q.inc
