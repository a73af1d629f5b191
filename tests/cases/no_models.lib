* an empty model section for decks of passive cases
.lib tt
.endl tt
