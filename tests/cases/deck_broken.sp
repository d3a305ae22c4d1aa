deck whose include is missing
.include deck_absent.inc
.end
