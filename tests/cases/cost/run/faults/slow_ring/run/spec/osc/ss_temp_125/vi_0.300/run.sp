* deck
.end
