#include "word_checker.h"

#include <algorithm>
#include <stdexcept>

WordChecker::WordChecker(int lag, int span) : lag_(lag), span_(span)
{
    if (span_ < 32 || span_ > store_bits / 2)
        throw std::invalid_argument("word checker span out of range");
}

void WordChecker::sent(const Bit& bit)
{
    if (newest_ < 0)
        first_index_ = bit.index;
    long position = bit.index - first_index_;
    if (position != newest_ + 1)
        throw std::logic_error("TX bits reach the word checker out of order");
    newest_ = position;

    long word = (position >> 6) % store_words;
    uint64_t mask = uint64_t(1) << (position & 63);
    if ((position & 63) == 0) {
        levels_[word] = 0;
        data_[word] = 0;
    }
    if (bit.level > 0)
        levels_[word] |= mask;
    if (bit.data)
        data_[word] |= mask;
}

// A word's first bit at `position`, with the store's oldest word kept clear of the one being written.
bool WordChecker::stored(long position) const
{
    return position >= 0 && position + 31 <= newest_ && position > newest_ - store_bits + 64;
}

uint32_t WordChecker::extract(const std::array<uint64_t, store_words>& store, long position) const
{
    long word = position >> 6;
    int shift = int(position & 63);
    uint64_t bits = store[word % store_words] >> shift;
    if (shift > 32)
        bits |= store[(word + 1) % store_words] << (64 - shift);
    return uint32_t(bits);
}

bool WordChecker::matches(long position, uint32_t word) const
{
    return extract(levels_, position) == word && extract(data_, position) == 0xffffffffu;
}

// The matching position nearest the expected one, or -1.
long WordChecker::search(uint32_t word) const
{
    long newest_first = newest_ - 31;
    long oldest_first = std::max(0L, newest_ - span_ + 1);
    long expected = std::clamp(newest_ - lag_, oldest_first, newest_first);
    for (long step = 0;; ++step) {
        long later = expected + step;
        long earlier = expected - step;
        bool inside = false;
        if (later <= newest_first) {
            inside = true;
            if (matches(later, word))
                return later;
        }
        if (step > 0 && earlier >= oldest_first) {
            inside = true;
            if (matches(earlier, word))
                return earlier;
        }
        if (!inside)
            return -1;
    }
}

void WordChecker::delivered(double t, uint32_t word)
{
    long first = delivered_;
    delivered_ += 32;

    if (aligned_ && stored(first + offset_)) {
        long position = first + offset_;
        if (extract(data_, position) != 0xffffffffu)
            return;
        ++words_compared_;
        uint32_t differ = extract(levels_, position) ^ word;
        if (!differ)
            return;
        bit_errors_ += __builtin_popcount(differ);
    }

    long position = newest_ >= 31 ? search(word) : -1;
    if (position >= 0 && !aligned_) {
        aligned_ = true;
        offset_ = position - first;
        ++words_compared_;
        return;
    }
    ++errored_words_;
    last_error_ = t;
    if (position >= 0) {
        ++slips_;
        offset_ = position - first;
    }
}
