// Delivered words against the bits the TX sent, on any pattern
#pragma once

#include <array>
#include <cstdint>

#include "transmitter.h"

// Delivered bit m is TX bit m + offset. A word that mismatches at the offset in force, or
// comes before any offset was found, starts a search for an exact match among the newest
// bits sent; the match nearest the expected lag wins, as the short patterns match at many.
class WordChecker {
public:
    // lag: bits from the newest bit sent back to the first bit of a word delivered now
    // span: bits searched, ending at the newest bit sent
    WordChecker(int lag, int span);

    void sent(const Bit& bit);
    void delivered(double t, uint32_t word);

    bool aligned() const { return aligned_; }
    long words_compared() const { return words_compared_; }
    long bits_compared() const { return 32 * words_compared_; }
    long bit_errors() const { return bit_errors_; }
    // words with bit errors, and words that could not be checked for want of an alignment
    long errored_words() const { return errored_words_; }
    long slips() const { return slips_; }
    double last_error() const { return last_error_; }

private:
    static constexpr long store_words = 64;
    static constexpr long store_bits = 64 * store_words;

    bool stored(long position) const;
    uint32_t extract(const std::array<uint64_t, store_words>& store, long position) const;
    bool matches(long position, uint32_t word) const;
    long search(uint32_t word) const;

    int lag_;
    int span_;

    // bit positions count from the first bit sent
    std::array<uint64_t, store_words> levels_{};
    std::array<uint64_t, store_words> data_{};
    long first_index_ = 0;
    long newest_ = -1;

    long delivered_ = 0;
    bool aligned_ = false;
    long offset_ = 0;

    long words_compared_ = 0;
    long bit_errors_ = 0;
    long errored_words_ = 0;
    long slips_ = 0;
    double last_error_ = -1;
};
