"""megamotioncolumn: the sample, alpha-beta and settling extractors of the column benches."""
