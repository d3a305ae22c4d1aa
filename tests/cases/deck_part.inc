RPART a 0 1k
