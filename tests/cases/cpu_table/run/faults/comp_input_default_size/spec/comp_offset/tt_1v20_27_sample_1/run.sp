* deck
